// Suklat trim logic in d_cosim
`timescale 1ps/1ps

module suklat_trim_cosim (
    input  logic [4:0]  in,
    output logic [30:0] out
);

    logic [29:0] logic_out;
    logic        unknown;

    suklat_trim trim (
        .clk       (in[4]),
        .rst_n     (in[3]),
        .cal       (in[2]),
        .slow      (in[1]),
        .decision  (in[0]),
        .done      (logic_out[29]),
        .short     (logic_out[28]),
        .slow_a    (logic_out[27]),
        .side      (logic_out[26]),
        .d         (logic_out[25:18]),
        .code_fast (logic_out[17:9]),
        .code_slow (logic_out[8:0])
    );

    assign out = {unknown, logic_out};

    // flag any unknown output, and keep the flag
    initial unknown = 1'b0;
    always @(logic_out or in)
        if ($time > 0 && ((^logic_out) === 1'bx || (^in) === 1'bx)) begin
            if (!unknown) $display("suklat_trim_cosim: unknown value at %0t ps: in=%b out=%b", $time, in, logic_out);
            unknown = 1'b1;
        end

endmodule
