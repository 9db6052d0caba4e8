// Self-checking testbench of the overload reset against a reference computed here from the whole
// stimulus: the expected ovl after each rising edge.
`timescale 1ns / 1ps

module ovl_reset_tb;

    localparam real PERIOD = 31.25;
    localparam int MAX_CLOCKS = 8192;
    localparam int DIRECTED_PULSES = 18;  // counted by hand from the directed runs below

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic bitstream = 1'b0;
    logic ovl;

    int failures = 0;
    int unknown_outputs = 0;

    ovl_reset dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // STIMULUS
    // One entry a clock: the bit sampled on its rising edge, and whether rst_n is low at that edge.
    logic bits[MAX_CLOCKS];
    logic reset_at[MAX_CLOCKS];
    logic expected[MAX_CLOCKS];
    int   clocks = 0;

    task automatic add_clocks(input logic value, input logic in_reset, input int count);
        for (int i = 0; i < count; i++) begin
            bits[clocks] = value;
            reset_at[clocks] = in_reset;
            clocks++;
        end
    endtask

    task automatic add_bits(input logic value, input int count);
        add_clocks(value, 1'b0, count);
    endtask

    // Alternating bits that begin opposite the last one, so no run goes on through them
    task automatic add_break(input int count);
        logic value;
        value = (clocks > 0) ? !bits[clocks - 1] : 1'b0;
        for (int i = 0; i < count; i++) begin
            add_bits(value, 1);
            value = !value;
        end
    endtask

    task automatic add_reset(input int count);
        add_clocks(1'b1, 1'b1, count);
    endtask

    // REFERENCE
    // Overload is the 16th bit of a run of equal bits. A run begins no earlier than the first bit
    // counted: the first after a reset, or the third after the overload edge, since the two bits
    // sampled while ovl is high are not counted. ovl is high after the overload edge and after
    // the next one, unless rst_n is low there.
    task automatic compute_expected(output int pulses);
        int first_counted;
        int run_start;
        first_counted = 0;
        pulses = 0;
        for (int n = 0; n < clocks; n++) expected[n] = 1'b0;
        for (int n = 0; n < clocks; n++) begin
            if (reset_at[n]) begin
                expected[n] = 1'b0;
                first_counted = n + 1;
            end else if (n >= first_counted) begin
                run_start = n;
                while (run_start > first_counted && bits[run_start - 1] == bits[n]) run_start--;
                if (n - run_start + 1 == 16) begin
                    pulses++;
                    expected[n] = 1'b1;
                    if (n + 1 < clocks && !reset_at[n + 1]) expected[n + 1] = 1'b1;
                    first_counted = n + 3;
                end
            end
        end
    endtask

    // CHECKS
    task automatic check_known(input string where);
        if (ovl !== 1'b0 && ovl !== 1'b1) begin
            $display("FAIL unknown ovl %s at %0t", where, $realtime);
            unknown_outputs++;
        end
    endtask

    // Inputs change on the falling edge; ovl is checked on the next falling edge, half a period
    // after the rising edge that sampled them.
    task automatic run_stimulus(output int pulses_seen);
        logic previous;
        previous = 1'b0;
        pulses_seen = 0;
        for (int k = 0; k <= clocks; k++) begin
            @(negedge clk);
            if (k > 0) begin
                check_known($sformatf("after clock %0d", k - 1));
                if (ovl !== expected[k - 1]) begin
                    $display("FAIL clock %0d (bit %b, reset %b): ovl %b, expected %b",
                             k - 1, bits[k - 1], reset_at[k - 1], ovl, expected[k - 1]);
                    failures++;
                end
                if (ovl === 1'b1 && previous !== 1'b1) pulses_seen++;
                previous = ovl;
            end
            if (k < clocks) begin
                bitstream = bits[k];
                rst_n = !reset_at[k];
                if (reset_at[k]) begin
                    // asynchronous: ovl is low 1 ns after rst_n falls, before any edge
                    #1 check_known($sformatf("in reset before clock %0d", k));
                    if (ovl !== 1'b0) begin
                        $display("FAIL clock %0d: ovl %b 1 ns after rst_n fell", k, ovl);
                        failures++;
                    end
                    previous = ovl;
                end
            end
        end
    endtask

    // RANDOM RUNS
    // Runs of 1 to 24 equal bits from a fixed-seed LFSR, with a reset about every 60 runs.
    logic [15:0] lfsr = 16'hACE1;

    function automatic int next_random(input int modulus);
        for (int i = 0; i < 16; i++) lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        return int'(lfsr) % modulus;
    endfunction

    int directed_clocks;
    int directed_pulses;
    int total_pulses;
    int pulses_seen;
    logic value;

    initial begin
        // RESET TEST: ovl is known while reset is held and after it is released.
        #1 rst_n = 1'b0;
        #1 check_known("1 ns into reset");
        repeat (3) @(posedge clk);
        #1 check_known("after 3 clocks in reset");

        // DIRECTED RUNS
        add_break(40);                                         // alternating: no pulse
        for (int v = 0; v < 2; v++) begin
            add_bits(1'(v), 15); add_break(6);                 // 0 pulses
            add_bits(1'(v), 16); add_break(6);                 // 1
            add_bits(1'(v), 17); add_break(6);                 // 1
            add_bits(1'(v), 40); add_break(6);                 // 2: at the 16th and the 34th
        end
        // back to back: the two bits in the pulse are not counted
        add_bits(1'b1, 16); add_bits(1'b0, 16); add_break(6);  // 1
        add_bits(1'b1, 16); add_bits(1'b0, 18); add_break(6);  // 2
        add_bits(1'b0, 15); add_bits(1'b1, 16); add_break(6);  // 1
        add_bits(1'b0, 18); add_bits(1'b1, 16); add_break(6);  // 2
        // reset in the middle of a run clears the count
        add_bits(1'b1, 10); add_reset(1); add_bits(1'b1, 15); add_break(6);  // 0
        add_bits(1'b0, 10); add_reset(1); add_bits(1'b0, 16); add_break(6);  // 1
        // reset in the first and in the second clock of a pulse
        add_bits(1'b1, 16); add_reset(1); add_bits(1'b1, 15); add_break(6);  // 1
        add_bits(1'b0, 17); add_reset(2); add_bits(1'b0, 16); add_break(6);  // 2
        directed_clocks = clocks;

        // RANDOM RUNS
        value = 1'b0;
        while (clocks < MAX_CLOCKS - 40) begin
            if (next_random(60) == 0) add_reset(1 + next_random(2));
            add_bits(value, 1 + next_random(24));
            value = !value;
        end

        compute_expected(total_pulses);
        directed_pulses = 0;
        for (int n = 0; n < directed_clocks; n++)
            if (expected[n] && (n == 0 || !expected[n - 1])) directed_pulses++;
        if (directed_pulses != DIRECTED_PULSES) begin
            $display("FAIL the reference gives %0d pulses in the directed runs, %0d by hand",
                     directed_pulses, DIRECTED_PULSES);
            failures++;
        end

        run_stimulus(pulses_seen);
        if (pulses_seen != total_pulses) begin
            $display("FAIL %0d pulses of ovl, expected %0d", pulses_seen, total_pulses);
            failures++;
        end
        report(0);
    end

    task automatic report(input int stalled);
        $display("clocks = %0d", clocks);
        $display("pulses = %0d", total_pulses);
        $display("failures = %0d", failures + stalled);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    // WATCHDOG: the stimulus ends within MAX_CLOCKS clocks after reset; a stall is a failure
    initial begin
        repeat (MAX_CLOCKS + 10) @(posedge clk);
        $display("FAIL stalled after %0d clocks", MAX_CLOCKS + 10);
        report(1);
    end

endmodule
