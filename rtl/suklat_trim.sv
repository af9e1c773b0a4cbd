// Suklat trim logic

module suklat_trim #(
    parameter int WAIT = 4,
    parameter int GAP  = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       slow,
    input  logic       decision,
    output logic       short,
    output logic       slow_a,
    output logic       side,
    output logic [7:0] d,
    output logic       done,
    output logic [8:0] code_fast,
    output logic [8:0] code_slow
);

    localparam int STEP = WAIT + 5;
    localparam int COUNT_BITS = $clog2((STEP > GAP ? STEP : GAP) + 1);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        RUN     = 3'd1,
        SWITCH  = 3'd2,
        RELEASE = 3'd3,
        QUIET   = 3'd4
    } state_t;

    // synchronise reset release
    logic reset_meta, reset_sync_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
        else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    // synchronise calibrate
    logic cal_meta, cal_sync;
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) {cal_sync, cal_meta} <= 2'b00;
        else               {cal_sync, cal_meta} <= {cal_meta, cal};

    // gate the clock of everything else
    state_t state;
    logic   cal_last;
    logic   enable, gated_clk;

    assign enable = (state == RUN) || (state == SWITCH) || (state == RELEASE) || (cal_sync != cal_last);

    sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(enable));

    // search registers
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            votes;
    logic [3:0]            bit_index;
    logic                  range;
    logic                  sign_zero;
    logic                  trial_side;
    logic [7:0]            trial;

    logic decided;
    logic start, vote_now, last_vote, majority;

    assign start     = cal_sync && !cal_last && (state == IDLE || state == QUIET);
    assign vote_now  = count > COUNT_BITS'(WAIT);
    assign last_vote = count == COUNT_BITS'(STEP);
    assign majority  = (votes + 3'(decided)) >= 3'd3;

    // register the decision
    // The comparator's delay takes most of a 500 MHz cycle, so the votes read its decision one
    // cycle later; a vote at an edge counts the evaluation that started two edges before.
    always_ff @(posedge gated_clk or negedge reset_sync_n)
        if (!reset_sync_n) decided <= 1'b0;
        else               decided <= decision;

    always_ff @(posedge gated_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state      <= IDLE;
            cal_last   <= 1'b1;
            count      <= '0;
            votes      <= '0;
            bit_index  <= '0;
            range      <= 1'b0;
            sign_zero  <= 1'b0;
            trial_side <= 1'b0;
            trial      <= '0;
            code_fast  <= '0;
            code_slow  <= '0;
        end else begin
            cal_last <= cal_sync;
            case (state)
                IDLE, QUIET: begin
                    if (start) begin
                        state      <= RUN;
                        range      <= 1'b0;
                        bit_index  <= 4'd8;
                        count      <= COUNT_BITS'(1);
                        votes      <= '0;
                        trial_side <= 1'b0;
                        trial      <= '0;
                    end
                end

                RUN: begin
                    if (vote_now && decided && !last_vote) votes <= votes + 3'd1;
                    if (!last_vote) begin
                        count <= count + 1'b1;
                    end else begin
                        count <= COUNT_BITS'(1);
                        votes <= '0;

                        // side step: inject on the side that pulls the threshold to zero
                        if (bit_index == 4'd8) begin
                            sign_zero  <= majority;
                            trial_side <= !majority;
                            trial[7]   <= 1'b1;
                            bit_index  <= 4'd7;
                        end else begin
                            // keep the bit unless the majority has turned
                            if (majority != sign_zero) trial[bit_index[2:0]] <= 1'b0;
                            if (bit_index != 4'd0) begin
                                trial[bit_index[2:0] - 3'd1] <= 1'b1;
                                bit_index <= bit_index - 4'd1;
                            end else begin
                                // store the code and hold the slow range while the clock changes
                                if (range == 1'b0) begin
                                    code_fast  <= {trial_side, trial[7:1],
                                                   trial[0] && (majority == sign_zero)};
                                    state      <= SWITCH;
                                    range      <= 1'b1;
                                    bit_index  <= 4'd8;
                                    trial_side <= 1'b0;
                                    trial      <= '0;
                                end else begin
                                    code_slow  <= {trial_side, trial[7:1],
                                                   trial[0] && (majority == sign_zero)};
                                    state      <= RELEASE;
                                    trial_side <= 1'b0;
                                    trial      <= '0;
                                end
                            end
                        end
                    end
                end

                // wait for the 125 MHz clock, then search the slow range
                // The receiver switches the clock and then lowers cal, so the slow search starts
                // GAP edges after the fast code was stored, or once both synchroniser stages have
                // seen cal low, whichever is later.
                SWITCH: begin
                    if (count != COUNT_BITS'(GAP)) begin
                        count <= count + 1'b1;
                    end else if (!cal_sync && !cal_meta) begin
                        state <= RUN;
                        count <= COUNT_BITS'(1);
                    end
                end

                // hold done low until calibrate has been seen low
                // Both synchroniser stages must be low: a pulse that rose a cycle before the
                // search ended is still only in cal_meta, and would otherwise start a second search.
                RELEASE: begin
                    count <= '0;
                    if (!cal_sync && !cal_meta) state <= QUIET;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // drive the core
    assign done   = state == QUIET;
    logic searching;
    assign searching = (state == RUN) || (state == SWITCH);
    assign short  = searching;
    assign slow_a = searching ? range : slow;
    assign side   = searching ? trial_side
                  : (slow ? code_slow[8] : code_fast[8]);
    assign d      = searching ? trial
                  : (slow ? code_slow[7:0] : code_fast[7:0]);

endmodule
