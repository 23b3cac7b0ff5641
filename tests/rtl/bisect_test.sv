// Offset bench search test

`timescale 1ns / 1ps

module bisect_test;

    localparam real PERIOD = 100.0;
    localparam real LSB_MV = 500.0 / 64;
    localparam real STEP_MV = 0.05;
    localparam real V0_MV = 1.5 * LSB_MV - 256 * STEP_MV;
    localparam int  CONVERSIONS = 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start;
    logic       mode = 1'b1;
    logic       cmp = 1'b0;
    logic       az = 1'b1;
    logic       phi_rst, phi_in, phi_ref, sel64, cmp_en, busy, eoc, phi_az;
    logic [9:0] code;
    logic [5:0] trim_plate;
    logic [6:0] trim;
    logic       done;
    logic [8:0] word;

    int  failures = 0;
    int  trip_at = 1;
    int  decisions = 0;
    real offset_mv = 0.0;

    dsadc_ctrl dut (.*);

    bisect search (.clk, .rst_n, .busy, .eoc, .code, .start, .done, .word);

    always #(PERIOD / 2) clk = ~clk;

    // Model a converter that rounds, with the input taken at run-up
    always @(posedge phi_in) begin
        real vin_mv;
        int  ideal;

        vin_mv  = V0_MV + word * STEP_MV - offset_mv;
        ideal   = vin_mv < -0.5 * LSB_MV ? 0 : $floor(vin_mv / LSB_MV + 0.5);
        trip_at = ideal + 1;
    end

    always @(posedge clk)
        if (phi_rst) begin
            decisions = 0;
        end else if (cmp_en) begin
            decisions = decisions + 1;
            cmp <= #30 decisions >= trip_at;
        end

    always @(posedge phi_rst)
        cmp <= #5 1'b0;

    // Run one search and check its bracket against the modelled transition
    task automatic search_once(input real offset, input bit in_range);
        int      count;
        real     below_mv, above_mv, vin_mv, transition_mv;
        realtime t_begin;

        offset_mv = offset;
        below_mv  = -1e9;
        above_mv  = 1e9;
        count     = 0;
        rst_n     = 1'b0;
        #(3 * PERIOD);
        rst_n   = 1'b1;
        t_begin = $realtime;

        while (!done && count < 2 * CONVERSIONS) begin
            @(posedge eoc or posedge done);
            if (eoc) begin
                vin_mv = V0_MV + word * STEP_MV;
                count++;
                if (code >= 2 && vin_mv < above_mv)
                    above_mv = vin_mv;
                if (code < 2 && vin_mv > below_mv)
                    below_mv = vin_mv;
                @(negedge eoc or posedge done);
            end
        end

        transition_mv = (below_mv + above_mv) / 2;
        $display("%t  offset %0.3f mV: %0d conversions in %0.1f us, bracket %0.3f to %0.3f mV",
                 $realtime, offset, count, ($realtime - t_begin) / 1000.0,
                 below_mv - 1.5 * LSB_MV, above_mv - 1.5 * LSB_MV);
        if (count != CONVERSIONS) begin
            $display("    expected %0d conversions", CONVERSIONS);
            failures++;
        end
        if (in_range && (above_mv - below_mv > STEP_MV * 1.001 ||
                         transition_mv - 1.5 * LSB_MV - offset > STEP_MV / 2 + 1e-6 ||
                         offset - (transition_mv - 1.5 * LSB_MV) > STEP_MV / 2 + 1e-6)) begin
            $display("    the bracket misses the transition");
            failures++;
        end
        if (!in_range && below_mv > -1e9 && above_mv < 1e9) begin
            $display("    an offset outside the range gave a closed bracket");
            failures++;
        end
    endtask

    // Sweep offsets across the range and past both ends
    initial begin
        search_once(0.0, 1'b1);
        search_once(0.013, 1'b1);
        search_once(-0.377, 1'b1);
        search_once(0.96, 1'b1);
        search_once(-0.96, 1'b1);
        search_once(1.54, 1'b1);
        search_once(-1.54, 1'b1);
        search_once(1.56, 1'b0);
        search_once(-1.56, 1'b0);
        search_once(8.0, 1'b0);
        search_once(-8.0, 1'b0);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "bisect test FAILED: %0d searches wrong", failures);
        $display("bisect test PASSED");
        $finish;
    end

    // Stop a hung run
    initial begin
        #5ms;
        $fatal(1, "bisect test FAILED: timed out");
    end

endmodule
