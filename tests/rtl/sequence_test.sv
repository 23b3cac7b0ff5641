// dsadc controller sequence test

`timescale 1ns / 1ps

module sequence_test;

    localparam real PERIOD  = 100.0;
    localparam real CMP_LAG = 30.0;
    localparam int  NEVER   = 100000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       mode = 1'b1;
    logic       cmp = 1'b0;
    logic       az = 1'b0;
    logic       phi_rst, phi_in, phi_ref, sel64, cmp_en, busy, eoc, phi_az;
    logic [9:0] code;
    logic [5:0] trim_plate;
    logic [6:0] trim;
    logic [30:0] outputs;

    int  failures = 0;
    int  conversions = 0;
    int  trip_at = NEVER;
    int  lag_trim;
    int  decisions = 0;
    bit  stale = 1'b0;
    bit  checking = 1'b0;

    dsadc_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Model the comparator latch
    // A decision made at a rising edge while cmp_en is high shows on cmp
    // CMP_LAG later. phi_rst clears the latch unless stale is set, which
    // stands for a latch that keeps "crossed" from the previous run-down.
    always @(posedge clk)
        if (phi_rst) begin
            decisions = 0;
        end else if (cmp_en) begin
            decisions = decisions + 1;
            cmp <= #(CMP_LAG) decisions >= trip_at;
        end

    always @(posedge phi_rst)
        if (!stale)
            cmp <= #5 1'b0;

    // Check switch overlap and unknowns mid-cycle
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit
    // is known, so the X and Z bits are counted instead. The check waits 1 ns
    // past the falling edge, where phi_ref rises in 64-count mode.
    always @(negedge clk)
        if (checking) begin
            #1;
            outputs = {phi_rst, phi_in, phi_ref, sel64, cmp_en, code, busy, eoc, phi_az, trim_plate, trim};
            if ($countbits(outputs, 1'bx, 1'bz) != 0) begin
                $display("%t  unknown output: %b", $realtime, outputs);
                failures++;
            end
            if (int'(phi_rst) + int'(phi_in) + int'(phi_ref) > 1) begin
                $display("%t  switches overlap: phi_rst=%b phi_in=%b phi_ref=%b",
                         $realtime, phi_rst, phi_in, phi_ref);
                failures++;
            end
            if (cmp_en !== phi_ref) begin
                $display("%t  cmp_en=%b differs from phi_ref=%b", $realtime, cmp_en, phi_ref);
                failures++;
            end
            if (phi_az !== 1'b0 || trim_plate !== (sel64 && !phi_rst ? 6'(-lag_trim) : 6'd0) || trim !== 7'd0) begin
                $display("%t  phi_az=%b trim_plate=%b trim=%b with AZ low", $realtime, phi_az, trim_plate, trim);
                failures++;
            end
        end

    task automatic expect_clocks(input string phase, input realtime from, input realtime till,
                                 input real want);
        realtime length;

        length = till - from;
        if (length != want * PERIOD) begin
            $display("    %s lasted %0.1f clocks, expected %0.1f", phase, length / PERIOD, want);
            failures++;
        end
    endtask

    // Run one conversion and check its phases and code
    task automatic convert(input string label, input logic mode_bit, input int trip,
                           input bit stale_latch, input realtime offset, input realtime width,
                           input bit extra_start);
        int      runup, limit, want_code, want_rundown;
        int      previous_code;
        bit      previous_eoc;
        real     late;
        realtime t_pin, t_sample, t_busy, t_hold, t_in_on, t_in_off, t_ref_on, t_ref_off, t_eoc;
        realtime t_enable_on, t_enable_off;
        logic    mode_seen;

        runup        = mode_bit ? 64 : 1024;
        late         = mode_bit ? 0.5 : 0.0;
        limit        = mode_bit ? 127 : 1023;
        want_code    = trip - 1 < limit ? trip - 1 : limit;
        want_rundown = trip - 1 < limit ? trip + 1 : limit + 1;
        previous_code = code;
        previous_eoc  = eoc;

        $display("%t  %s: MODE %b, trip at decision %0d, START %0.0f ns wide at %0.0f ns after an edge",
                 $realtime, label, mode_bit, trip, width, offset);
        if (stale_latch)
            $display("%t    cmp held at %b from the previous conversion", $realtime, cmp);

        @(posedge clk);
        mode    = mode_bit;
        trip_at = trip;
        stale   = stale_latch;
        #(offset);
        t_pin = $realtime;
        start = 1'b1;
        fork
            begin
                #(width) start = 1'b0;
            end
            begin
                @(posedge clk) t_sample = $realtime;
            end
            begin
                @(posedge busy) t_busy = $realtime;
                #1;
                if (eoc !== 1'b0 || code !== 10'd0) begin
                    $display("    EOC or CODE not cleared at BUSY");
                    failures++;
                end
                mode_seen = sel64;
            end
            begin
                while ($realtime < t_pin + 1.5 * PERIOD) begin
                    if (eoc !== previous_eoc || code !== previous_code) begin
                        $display("    EOC or CODE changed before the synchronized START");
                        failures++;
                        break;
                    end
                    #1;
                end
            end
        join

        @(negedge phi_rst) t_hold = $realtime;
        @(posedge phi_in)  t_in_on = $realtime;

        // Pulse START during run-up, which must be ignored
        if (extra_start) begin
            #(20 * PERIOD) start = 1'b1;
            #(3 * PERIOD) start = 1'b0;
        end

        @(negedge phi_in) t_in_off = $realtime;
        fork
            begin
                @(posedge phi_ref) t_ref_on = $realtime;
                if (stale_latch && cmp !== 1'b1) begin
                    $display("    cmp was not stale at run-down");
                    failures++;
                end
                @(negedge phi_ref) t_ref_off = $realtime;
            end
            begin
                @(posedge cmp_en) t_enable_on = $realtime;
                @(negedge cmp_en) t_enable_off = $realtime;
            end
        join
        stale = 1'b0;
        @(posedge eoc) t_eoc = $realtime;
        #1;

        expect_clocks("start", t_sample, t_busy, 2);
        expect_clocks("reset", t_busy, t_hold, 16);
        expect_clocks("hold", t_hold, t_in_on, 1);
        expect_clocks("run-up", t_in_on, t_in_off, runup);
        expect_clocks("gap", t_in_off, t_ref_on, 1.0 + late);
        expect_clocks("run-down", t_ref_on, t_ref_off, want_rundown - late);
        expect_clocks("latch gap", t_in_off, t_enable_on, 1);
        expect_clocks("latch enable", t_enable_on, t_enable_off, want_rundown);
        expect_clocks("done", t_ref_off, t_eoc, 1);
        if (t_eoc - t_pin > (runup + want_rundown + 22) * PERIOD) begin
            $display("    conversion took %0.1f clocks from START", (t_eoc - t_pin) / PERIOD);
            failures++;
        end
        if (busy !== 1'b0 || phi_rst !== 1'b1 || mode_seen !== mode_bit) begin
            $display("    busy=%b phi_rst=%b sel64=%b after EOC", busy, phi_rst, mode_seen);
            failures++;
        end
        if (code !== want_code[9:0]) begin
            $display("    code %0d, expected %0d", code, want_code);
            failures++;
        end
        $display("%t    code %0d, run-up %0.0f, run-down %0.1f, START to EOC %0.1f clocks",
                 $realtime, code, (t_in_off - t_in_on) / PERIOD, (t_ref_off - t_ref_on) / PERIOD,
                 (t_eoc - t_pin) / PERIOD);
        conversions++;
    endtask

    // Check that nothing starts for a while
    task automatic expect_quiet(input int count);
        repeat (count) begin
            @(negedge clk);
            if (busy !== 1'b0 || eoc !== 1'b1) begin
                $display("%t  conversion started without a START edge", $realtime);
                failures++;
                break;
            end
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 12);
        $display("sequence test: 10 MHz clock");

        // Take the lag trim from the controller
        // With AZ low the plates then rest at AGND and move by the trim alone, which
        // holds for a trim that is not positive.
        lag_trim = dut.LAG_TRIM_64;
        $display("lag trim %0d LSB in 64-count mode", lag_trim);
        if (lag_trim > 0 || lag_trim < -63)
            $fatal(1, "sequence test FAILED: a lag trim of %0d is outside this test's range", lag_trim);

        // Reset
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        checking = 1'b1;

        // 64-count conversions
        convert("64-count", 1'b1, 41, 1'b0, 20.0, 3 * PERIOD, 1'b1);
        expect_quiet(10);
        convert("crossed at first decision", 1'b1, 1, 1'b0, 40.0, 3 * PERIOD, 1'b0);
        convert("back to back, stale crossed", 1'b1, 21, 1'b1, 5.0, 3 * PERIOD, 1'b0);
        convert("64-count limit", 1'b1, NEVER, 1'b0, 60.0, 3 * PERIOD, 1'b0);

        // START of exactly 2 clocks at several clock phases
        for (int i = 0; i < 5; i++)
            convert("START of 2 clocks", 1'b1, 10, 1'b0, 1.0 + 24.5 * i, 2 * PERIOD, 1'b0);

        // 1024-count conversions
        convert("1024-count", 1'b0, 700, 1'b0, 35.0, 3 * PERIOD, 1'b1);
        expect_quiet(10);
        convert("1024-count limit", 1'b0, NEVER, 1'b0, 80.0, 3 * PERIOD, 1'b0);

        if (failures != 0)
            $fatal(1, "sequence test FAILED: %0d checks wrong in %0d conversions", failures, conversions);
        $display("sequence test PASSED: %0d conversions", conversions);
        $finish;
    end

    // Stop a hung run
    initial begin
        #5ms;
        $fatal(1, "sequence test FAILED: timed out");
    end

endmodule
