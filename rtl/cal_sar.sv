// Five-bit successive-approximation search that times the replica RC against the clock.
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,      // a rising edge restarts the search
    input  logic       comp,     // calibration comparator, 1 when v(cap) > vth
    output logic [4:0] trim,
    output logic       charge,
    output logic       reset,
    output logic       cal_clk,
    output logic       done
);

    // TRIAL TIMING (clocks from the start of a trial)
    localparam int unsigned DISCHARGE = 2;
    localparam int unsigned CHARGE = 16;
    localparam int unsigned DECIDE = DISCHARGE + CHARGE;  // comparator samples on this edge
    localparam int unsigned READ = DECIDE + 1;            // its latched bit is taken here
    localparam int unsigned SETTLE = 2;                   // clocks before the first trial

    typedef enum logic [1:0] {
        SETTLING,
        TRIAL,
        FINISHED
    } state_t;

    state_t     state;
    logic [4:0] count;
    logic [4:0] bit_under_test;  // one-hot, MSB first
    logic [4:0] result;
    logic       clock_enable;
    logic [4:0] kept;

    assign kept = comp ? bit_under_test : 5'b0;

    // CAL EDGE
    // cal comes from outside the clock domain. The synchroniser resets to 1, so a cal
    // held high through reset does not restart the search that reset has started.
    logic cal_meta, cal_sync, cal_last;
    logic restart;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_meta <= 1'b1;
            cal_sync <= 1'b1;
            cal_last <= 1'b1;
        end else begin
            cal_meta <= cal;
            cal_sync <= cal_meta;
            cal_last <= cal_sync;
        end
    end

    assign restart = cal_sync && !cal_last;

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SETTLING;
            count <= '0;
            bit_under_test <= 5'b10000;
            result <= '0;
            trim <= '0;
            charge <= 1'b0;
            reset <= 1'b1;
            done <= 1'b0;
        end else if (restart) begin
            state <= SETTLING;
            count <= '0;
            bit_under_test <= 5'b10000;
            result <= '0;
            trim <= '0;
            charge <= 1'b0;
            reset <= 1'b1;
            done <= 1'b0;
        end else begin
            case (state)
                SETTLING: begin
                    if (count == SETTLE - 1) begin
                        state <= TRIAL;
                        count <= '0;
                        trim <= result | bit_under_test;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                TRIAL: begin
                    count <= count + 1'b1;
                    if (count == DISCHARGE - 1) begin
                        reset <= 1'b0;
                        charge <= 1'b1;
                    end
                    if (count == DECIDE - 1) begin
                        charge <= 1'b0;
                    end
                    if (count == READ - 1) begin
                        // Keep the bit while the replica passed vth: its RC is still short.
                        count <= '0;
                        reset <= 1'b1;
                        result <= result | kept;
                        trim <= result | kept | (bit_under_test >> 1);
                        bit_under_test <= bit_under_test >> 1;
                        if (bit_under_test[0]) begin
                            state <= FINISHED;
                            done <= 1'b1;
                        end
                    end
                end

                default: begin
                    count <= '0;
                end
            endcase
        end
    end

    // GATED COMPARATOR CLOCK
    // The enable changes on the falling edge only, so the AND never glitches. The comparator
    // runs in the settling clocks, to clear its latch, and on each trial's deciding edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clock_enable <= 1'b0;
        end else begin
            clock_enable <= (state == SETTLING && !restart)
                         || (state == TRIAL && count == DECIDE - 1);
        end
    end

    assign cal_clk = clk & clock_enable;

endmodule
