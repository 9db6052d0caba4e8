// Self-checking testbench of the calibration search against an ideal replica.
`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal = 1'b0;
    logic       comp = 1'b0;
    logic [4:0] trim;
    logic       charge, reset, cal_clk, done;

    int failures = 0;
    int unknown_outputs = 0;

    // Ideal code of the loop in units of the trim step. The replica's base is half a
    // step smaller, so the replica passes vth while code < ideal + 0.5.
    real ideal = 12.0;

    cal_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // REPLICA AND COMPARATOR
    realtime charge_start = -1.0;
    int      charge_clocks;
    int      decisions;

    always @(posedge charge) charge_start = $realtime;

    always @(negedge charge) if (charge_start >= 0.0) begin
        charge_clocks = $rtoi(($realtime - charge_start) / PERIOD + 0.5);
        if (charge_clocks != 16) begin
            $display("FAIL charge lasted %0d clocks", charge_clocks);
            failures++;
        end
    end

    always @(posedge cal_clk) begin
        #0.1;
        if (charge) begin
            $display("FAIL comparator clocked while charging");
            failures++;
        end
        if (!reset && !charge) begin
            decisions++;
            #0.9 comp = ($itor(trim) < ideal + 0.5);
        end
    end

    always @(posedge reset) begin
        // The replica node goes back to 0 V, so an early clock would see it below vth.
        #1 comp = 1'b0;
    end

    // CHECKS
    task automatic expect_code(input real target, input int code);
        if (trim !== 5'(code)) begin
            $display("FAIL ideal %0.2f: trim %0d, expected %0d", target, trim, code);
            failures++;
        end
        if (decisions != 5) begin
            $display("FAIL ideal %0.2f: %0d decisions", target, decisions);
            failures++;
        end
    endtask

    task automatic check_known();
        if ((^{trim, charge, reset, cal_clk, done}) === 1'bx) begin  // $isunknown misreads a concatenation in Icarus
            $display("FAIL unknown output at %0t: %b", $realtime, {trim, charge, reset, cal_clk, done});
            unknown_outputs++;
        end
    endtask

    task automatic run_search(input real target);
        int code;
        ideal = target;
        decisions = 0;
        @(negedge clk) cal = 1'b1;
        wait (done === 1'b0);
        wait (done === 1'b1);
        repeat (3) @(posedge clk);
        code = $rtoi(target + 0.5);
        if (target + 0.5 < 0.0) code = 0;
        if (code > 31) code = 31;
        expect_code(target, code);
        @(negedge clk) cal = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    int toggles;
    logic [8:0] last_outputs;

    initial begin
        // Outputs are known while reset is held and right after it is released.
        #1 rst_n = 1'b0;
        #1 check_known();
        repeat (3) @(posedge clk);
        check_known();
        decisions = 0;
        @(negedge clk) rst_n = 1'b1;
        for (int i = 0; i < 130; i++) begin
            @(negedge clk) check_known();
        end
        if (!done) begin
            $display("FAIL search from reset did not finish in 130 clocks");
            failures++;
        end
        expect_code(12.0, 12);

        // Quiet after done
        last_outputs = {trim, charge, reset, cal_clk, done};
        toggles = 0;
        repeat (40) begin
            @(clk);
            #1 if ({trim, charge, reset, cal_clk, done} !== last_outputs) toggles++;
        end
        if (toggles != 0 || !reset) begin
            $display("FAIL outputs moved after done");
            failures++;
        end

        // Every code and both sides of each half step
        for (int code = 0; code < 32; code++) begin
            run_search(code - 0.45);
            run_search(code + 0.45);
        end
        run_search(-3.0);
        run_search(40.0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1ms $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
