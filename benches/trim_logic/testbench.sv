`timescale 1ns / 1ps

module testbench;

    localparam real PERIOD = 50.0;
    localparam real STEP_MV = 1.2;

    logic       trim_clk;
    logic       trim_rst_n;
    logic       trim_data;
    logic       trim_load;
    logic       range_high;
    logic [4:0] tap;
    real        error_high_mv;
    real        error_low_mv;
    real        vset;
    real        vout;

    int failures;
    int unknowns;
    int checks;

    trim dut (
        .trim_clk  (trim_clk),
        .trim_rst_n(trim_rst_n),
        .trim_data (trim_data),
        .trim_load (trim_load),
        .range_high(range_high),
        .tap       (tap)
    );

    ldo_dc #(.STEP_HIGH_MV(STEP_MV), .STEP_LOW_MV(STEP_MV)) regulator (
        .range_high   (range_high),
        .tap          (tap),
        .error_high_mv(error_high_mv),
        .error_low_mv (error_low_mv),
        .vset         (vset),
        .vout         (vout)
    );

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("miss: %s (tap %b, range_high %b)", what, tap, range_high);
        end
    endtask

    task automatic count_unknowns(input string when);
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if ($isunknown(tap[bit_index])) begin
                unknowns++;
                $display("unknown: tap[%0d] is %b %s", bit_index, tap[bit_index], when);
            end
        end
    endtask

    // one host clock: data and load change half a period before the rising edge
    task automatic clock_bit(input logic data, input logic load);
        trim_data = data;
        trim_load = load;
        #(PERIOD / 2) trim_clk = 1'b1;
        #(PERIOD / 2) trim_clk = 1'b0;
    endtask

    // the host's frame: start bit, both codes first bit first, the odd check bit, one load clock
    task automatic send(input logic [4:0] code_high, input logic [4:0] code_low,
                        input int bits = 12, input bit bad_check = 0, input bit start = 0);
        logic [11:0] frame;
        frame = {start, code_high, code_low, 1'b0};
        frame[0] = ~^frame[11:1] ^ bad_check;
        for (int index = 11; index > 11 - bits; index--)
            clock_bit(index >= 0 ? frame[index] : frame[0], 1'b0);
        clock_bit(1'b0, 1'b1);
        trim_load = 1'b0;
    endtask

    task automatic reset_pulse;
        trim_rst_n = 1'b0;
        #(PERIOD) trim_rst_n = 1'b1;
        #(PERIOD);
    endtask

    function automatic logic [4:0] position(input logic [4:0] code);
        return {~code[4], code[3:0]};
    endfunction

    // the production search: read the error at the nominal tap, then the nearest code in range
    function automatic logic [4:0] code_for(input real error_mv);
        int steps;
        steps = $rtoi(error_mv / STEP_MV + (error_mv >= 0 ? 0.5 : -0.5));
        if (steps > 15) steps = 15;
        if (steps < -16) steps = -16;
        return steps[4:0];
    endfunction

    task automatic expect_tap(input logic [4:0] high, input logic [4:0] low, input string what);
        range_high = 1'b1;
        #1 check(tap === high, {what, ", 1.2 V setting"});
        range_high = 1'b0;
        #1 check(tap === low, {what, ", 1.0 V setting"});
    endtask

    // one part trimmed at both settings
    task automatic trim_part(input real high_mv, input real low_mv);
        real before_high, before_low, after_high, after_low, limit_high, limit_low;
        logic [4:0] code_high, code_low;
        error_high_mv = high_mv;
        error_low_mv = low_mv;
        reset_pulse();
        range_high = 1'b1;
        #1 before_high = 1e3 * (vout - vset);
        range_high = 1'b0;
        #1 before_low = 1e3 * (vout - vset);
        check((before_high - high_mv) ** 2 < 1e-12 && (before_low - low_mv) ** 2 < 1e-12,
              "a cleared register gives the nominal tap");
        code_high = code_for(before_high);
        code_low = code_for(before_low);
        send(code_high, code_low);
        range_high = 1'b1;
        #1 after_high = 1e3 * (vout - vset);
        range_high = 1'b0;
        #1 after_low = 1e3 * (vout - vset);

        // a part beyond the ladder ends at its end, with the rest of its error
        limit_high = STEP_MV / 2 + 1e-6;
        limit_low = STEP_MV / 2 + 1e-6;
        if (high_mv > 15.5 * STEP_MV) limit_high = high_mv - 15 * STEP_MV + 1e-6;
        if (high_mv < -16.5 * STEP_MV) limit_high = -high_mv - 16 * STEP_MV + 1e-6;
        if (low_mv > 15.5 * STEP_MV) limit_low = low_mv - 15 * STEP_MV + 1e-6;
        if (low_mv < -16.5 * STEP_MV) limit_low = -low_mv - 16 * STEP_MV + 1e-6;
        check(after_high <= limit_high && after_high >= -limit_high,
              $sformatf("%.2f mV at 1.2 V trims to %.3f mV", high_mv, after_high));
        check(after_low <= limit_low && after_low >= -limit_low,
              $sformatf("%.2f mV at 1.0 V trims to %.3f mV", low_mv, after_low));
    endtask

    initial begin
        failures = 0;
        unknowns = 0;
        checks = 0;
        error_high_mv = 0.0;
        error_low_mv = 0.0;

        // reset test: every other input unknown
        trim_clk = 1'b0;
        trim_rst_n = 1'b0;
        trim_data = 1'bx;
        trim_load = 1'bx;
        range_high = 1'b1;
        #(PERIOD) count_unknowns("in reset, 1.2 V setting");
        range_high = 1'b0;
        #(PERIOD) count_unknowns("in reset, 1.0 V setting");
        trim_load = 1'b0;
        #(PERIOD) trim_rst_n = 1'b1;
        for (int cycle = 0; cycle < 14; cycle++)
            clock_bit(1'bx, 1'b0);
        range_high = 1'b1;
        #1 count_unknowns("after reset and unknown data, 1.2 V setting");
        range_high = 1'b0;
        #1 count_unknowns("after reset and unknown data, 1.0 V setting");
        expect_tap(5'b10000, 5'b10000, "nominal tap after reset");

        // trimming parts, in range, at the ladder's ends and beyond
        trim_part(7.3, -4.1);
        trim_part(-12.6, 17.9);
        trim_part(0.4, -0.5);
        trim_part(18.0, -19.2);
        trim_part(-19.5, 18.7);
        trim_part(30.0, -30.0);

        // write-once lock: a second good frame is ignored until reset
        reset_pulse();
        send(5'd3, 5'b11101);
        expect_tap(position(5'd3), position(5'b11101), "first frame loaded");
        send(5'b11000, 5'd7);
        expect_tap(position(5'd3), position(5'b11101), "second frame ignored while locked");
        reset_pulse();
        expect_tap(5'b10000, 5'b10000, "reset clears a locked register");
        send(5'b11000, 5'd7);
        expect_tap(position(5'b11000), position(5'd7), "frame loaded after reset");

        // rejected frames leave the nominal tap and the lock open
        reset_pulse();
        send(5'd5, 5'd9, 11, 1);
        expect_tap(5'b10000, 5'b10000, "frame with a wrong check bit rejected");
        send(5'd5, 5'd9, 11);
        expect_tap(5'b10000, 5'b10000, "frame of eleven bits rejected");
        send(5'd5, 5'd9, 13);
        expect_tap(5'b10000, 5'b10000, "frame of thirteen bits rejected");
        send(5'd0, 5'd0, 0);
        expect_tap(5'b10000, 5'b10000, "load with no bits rejected");
        for (int cycle = 0; cycle < 12; cycle++)
            clock_bit(1'b0, 1'b0);
        clock_bit(1'b0, 1'b1);
        trim_load = 1'b0;
        expect_tap(5'b10000, 5'b10000, "all-zero frame rejected");
        for (int cycle = 0; cycle < 12; cycle++)
            clock_bit(1'b1, 1'b0);
        clock_bit(1'b1, 1'b1);
        trim_load = 1'b0;
        expect_tap(5'b10000, 5'b10000, "all-one frame rejected");
        send(5'd5, 5'd9, 12, 0, 1);
        expect_tap(5'b10000, 5'b10000, "frame with a start bit at 1 rejected");
        send(5'd5, 5'd9);
        expect_tap(position(5'd5), position(5'd9), "good frame accepted after rejected ones");

        // reset in the middle of a frame
        reset_pulse();
        for (int cycle = 0; cycle < 6; cycle++)
            clock_bit(1'b1, 1'b0);
        reset_pulse();
        send(5'b10110, 5'd2);
        expect_tap(position(5'b10110), position(5'd2), "frame after a reset inside another");

        $display("checks_run: %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", unknowns);
        $display("done");
        $finish;
    end

endmodule
