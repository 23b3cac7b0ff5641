// dsadc controller reset test

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       mode;
    logic       cmp;
    logic       az;
    logic       phi_rst, phi_in, phi_ref, sel64, cmp_en, busy, eoc, phi_az;
    logic [9:0] code;
    logic [5:0] trim_plate;
    logic [6:0] trim;
    int         failures = 0;

    dsadc_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Compare every output bit with its idle value
    task automatic check_idle(input string label);
        logic [30:0] seen, want;
        int          unknown;

        seen = {phi_rst, phi_in, phi_ref, cmp_en, code, busy, eoc, phi_az, trim_plate, trim};
        want = {1'b1, 1'b0, 1'b0, 1'b0, 10'd0, 1'b0, 1'b0, 1'b0, 6'd0, 7'd0};
        unknown = $countbits(seen, 1'bx, 1'bz) + $countbits(sel64, 1'bx, 1'bz);
        $display("%t  %s", $time, label);
        $display("unknown_outputs = %0d", unknown);
        if (unknown != 0 || seen !== want || !(sel64 === 1'b0 || sel64 === 1'b1)) begin
            $display("  phi_rst=%b phi_in=%b phi_ref=%b cmp_en=%b sel64=%b code=%b busy=%b eoc=%b",
                     phi_rst, phi_in, phi_ref, cmp_en, sel64, code, busy, eoc);
            $display("  phi_az=%b trim_plate=%b trim=%b", phi_az, trim_plate, trim);
            failures++;
        end
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #20;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("reset test: RST_N low from time 0, START 0, MODE 1, CMP 1, AZ 0");
        rst_n = 1'b0;
        start = 1'b0;
        mode  = 1'b1;
        cmp   = 1'b1;
        az    = 1'b0;

        // Check idle while reset is asserted
        clocks(4);
        check_idle("during reset");

        // Release between edges and check idle
        #10 rst_n = 1'b1;
        clocks(5);
        check_idle("after release");

        // Start a conversion and let it reach run-up
        $display("%t  starting a 64-count conversion", $time);
        cmp   = 1'b0;
        start = 1'b1;
        clocks(3);
        start = 1'b0;
        wait (phi_in === 1'b1);
        clocks(10);
        if (busy !== 1'b1) begin
            $display("  busy=%b in run-up", busy);
            failures++;
        end

        // Assert reset between edges and check without a clock edge
        #13 rst_n = 1'b0;
        #1 check_idle("1 ns after asynchronous assert");
        clocks(3);
        check_idle("held in reset");

        // Release again and check before and after the synchronizer
        #10 rst_n = 1'b1;
        #1 check_idle("1 ns after second release");
        clocks(4);
        check_idle("after second release");

        // Calibrate with a negative trim and reset in the auto-zero integration
        // cmp stays low, so every plate under test is set and moved to VREFN.
        $display("%t  starting an auto-zero conversion with cmp low", $time);
        cmp   = 1'b0;
        az    = 1'b1;
        start = 1'b1;
        clocks(3);
        start = 1'b0;
        repeat (2) @(posedge phi_az);
        clocks(10);
        if (trim_plate !== 6'b100000) begin
            $display("  trim_plate=%b in the second auto-zero integration", trim_plate);
            failures++;
        end
        #13 rst_n = 1'b0;
        #1 check_idle("1 ns after assert in auto-zero");
        clocks(3);
        #10 rst_n = 1'b1;
        clocks(4);
        check_idle("after release from auto-zero");

        if (failures != 0)
            $fatal(1, "reset test FAILED: %0d checks wrong", failures);
        $display("reset test PASSED");
        $finish;
    end

    // Stop a hung run
    initial begin
        #1ms;
        $fatal(1, "reset test FAILED: timed out");
    end

endmodule
