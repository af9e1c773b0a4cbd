// Suklat trim logic testbench
`timescale 1ps/1ps

module suklat_trim_tb;

    localparam int PERIOD = 8000;
    localparam real LSB_MV = 0.16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal = 1'b0;
    logic       slow = 1'b0;
    logic       decision = 1'b0;
    logic       short, slow_a, side, done;
    logic [7:0] d;
    logic [8:0] code_fast, code_slow;

    suklat_trim dut (.*);

    always #(PERIOD / 2) clk = !clk;

    int failures = 0;
    int reset_unknowns = 0;
    int transitions_after_done = 0;

    // comparator model: threshold offset per range, trimmed by the code
    real offset_fast_mv = 0.0;
    real offset_slow_mv = 0.0;
    real noise_mv = 0.0;
    int  seed = 7;

    function automatic real trimmed_mv(input logic range_slow, input logic code_side,
                                       input logic [7:0] magnitude);
        real shift;
        shift = LSB_MV * magnitude;
        // side 1 injects into outp and lowers the threshold
        return (range_slow ? offset_slow_mv : offset_fast_mv) - (code_side ? shift : -shift);
    endfunction

    // decide at each rising edge, held until the next one
    always @(posedge clk) begin
        real input_mv, threshold;
        threshold = trimmed_mv(slow_a, side, d);
        input_mv = noise_mv * ($dist_normal(seed, 0, 1000) / 1000.0);
        #1000 decision <= input_mv > threshold;
    end

    // count register and gated-clock changes while done is high
    // 64 bits hold every register with room to spare, zero-extended
    logic [63:0] watched;
    assign watched = {dut.gated_clk, dut.state, dut.count, dut.votes, dut.bit_index,
                      dut.range, dut.sign_zero, dut.trial_side, dut.trial, dut.cal_last,
                      dut.decided, dut.code_fast, dut.code_slow};
    logic quiet_window = 1'b0;
    always @(watched)
        if (quiet_window && done) transitions_after_done++;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t ps", what, $time);
        end else begin
            $display("pass %s", what);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic pulse_cal(input int width);
        @(negedge clk);
        #(PERIOD / 4) cal = 1'b1;
        cycles(width);
        @(negedge clk);
        #(PERIOD / 4) cal = 1'b0;
    endtask

    task automatic wait_done(input int limit, output bit ok);
        ok = 1'b0;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk);
            if (done) begin
                ok = 1'b1;
                break;
            end
        end
    endtask

    function automatic int signed_code(input logic [8:0] code);
        return code[8] ? int'(code[7:0]) : -int'(code[7:0]);
    endfunction

    // ideal code: side 1 corrects a positive threshold
    function automatic int ideal_code(input real offset_mv);
        return $rtoi(offset_mv / LSB_MV);
    endfunction

    task automatic calibrate_and_check(input real fast_mv, input real slow_mv, input string name);
        bit ok;
        int want_fast, want_slow, got_fast, got_slow;
        offset_fast_mv = fast_mv;
        offset_slow_mv = slow_mv;
        pulse_cal(3);
        wait_done(400, ok);
        check(ok, {name, ": done rises"});
        want_fast = ideal_code(fast_mv);
        want_slow = ideal_code(slow_mv);
        got_fast = signed_code(code_fast);
        got_slow = signed_code(code_slow);
        $display("%s: code_fast %0d (ideal %0d), code_slow %0d (ideal %0d)",
                 name, got_fast, want_fast, got_slow, want_slow);
        check(got_fast - want_fast <= 1 && want_fast - got_fast <= 1, {name, ": fast code"});
        check(got_slow - want_slow <= 1 && want_slow - got_slow <= 1, {name, ": slow code"});
        check(!short, {name, ": short low after calibration"});
    endtask

    initial begin
        bit ok;
        int done_at, codes_before;

        // reset: every output known at once
        #(PERIOD / 3) rst_n = 1'b0;
        #1;
        if ($isunknown({short, slow_a, side, d, done, code_fast, code_slow})) begin
            reset_unknowns = $countones($isunknown({short, slow_a, side, d, done, code_fast, code_slow}));
            $display("FAIL outputs unknown in reset: %b", {short, slow_a, side, d, done, code_fast, code_slow});
        end
        for (int i = 0; i < 30; i++) begin
            @(negedge clk);
            if ($isunknown({short, slow_a, side, d, done, code_fast, code_slow})) reset_unknowns++;
        end
        check(!done && !short && code_fast == 0 && code_slow == 0, "reset clears done, short and codes");
        @(negedge clk);
        #(PERIOD / 5) rst_n = 1'b1;
        cycles(5);

        // calibrate offsets of either sign
        calibrate_and_check(12.3, -7.9, "mixed signs");
        calibrate_and_check(-25.0, 30.1, "large codes");
        calibrate_and_check(0.05, -0.05, "near zero");

        // keep quiet once done
        quiet_window = 1'b1;
        cycles(100);
        check(transitions_after_done == 0, "no transitions while done is high");
        quiet_window = 1'b0;

        // select the stored code by range
        slow = 1'b1;
        #1;
        check(slow_a && {side, d} == code_slow, "slow range drives the slow code");
        slow = 1'b0;
        #1;
        check(!slow_a && {side, d} == code_fast, "fast range drives the fast code");

        // ignore a pulse during a calibration
        offset_fast_mv = 5.0;
        offset_slow_mv = -5.0;
        pulse_cal(3);
        cycles(40);
        pulse_cal(3);
        wait_done(400, ok);
        done_at = $time;
        check(ok && signed_code(code_fast) == ideal_code(5.0), "second pulse ignored, calibration completes");

        // hold done low through a 300-cycle pulse, then recalibrate
        offset_fast_mv = 9.0;
        offset_slow_mv = -3.0;
        pulse_cal(300);
        check(!done, "done low until a 300-cycle pulse ends");
        cycles(5);
        check(done, "done high after a 300-cycle pulse ends");
        quiet_window = 1'b1;
        transitions_after_done = 0;
        cycles(50);
        check(transitions_after_done == 0, "quiet after a 300-cycle pulse");
        quiet_window = 1'b0;
        calibrate_and_check(-14.0, 16.0, "after a long pulse");

        // overlap the end of a calibration with a second pulse
        offset_fast_mv = 3.0;
        offset_slow_mv = 4.0;
        pulse_cal(3);
        cycles(2 * 9 * (dut.WAIT + 5) - 2);
        pulse_cal(6);
        wait_done(400, ok);
        check(ok, "done after an overlapping pulse");
        calibrate_and_check(6.0, -6.0, "after an overlapping pulse");

        // vote out noise
        noise_mv = 0.1;
        calibrate_and_check(10.0, -20.0, "with 0.1 mV rms noise");
        noise_mv = 0.0;

        // clear at once on reset
        @(negedge clk);
        #(PERIOD / 7) rst_n = 1'b0;
        #1;
        check(!done && !short && code_fast == 0 && code_slow == 0, "reset clears at once");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("transitions_after_done = %0d", transitions_after_done);
        $finish;
    end

endmodule
