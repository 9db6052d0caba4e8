// Overload reset of the third-order loop: 16 equal bits in a row reset the loop filter's states.
`timescale 1ns / 1ps

// A stable loop's longest run of equal bits is 13 at -2.5 dBFS and 15 at -2.25 dBFS; a loop that
// has run away gives runs of about 40 (architecture, Third-order variant, Overload). On the edge
// that samples the 16th equal bit in a row, ovl rises and stays high for 2 clocks, closing the
// switches across Cint and the resonator capacitors. The bits sampled while ovl is high come from
// a loop held in reset and are not counted: the count starts again from zero with the first bit
// after the pulse. A constant bitstream therefore pulses ovl every 18 clocks.
module ovl_reset (
    input  logic clk,
    input  logic rst_n,      // asynchronous assert, released in step with clk by its driver
    input  logic bitstream,  // the modulator's output bit
    output logic ovl         // 1 closes the reset switches
);

    localparam int unsigned RUN = 16;  // equal bits that mean overload

    logic       last;        // the previous bit of the run
    logic [3:0] run;         // equal bits in a row so far, 0 after reset and after a pulse
    logic       pulse_left;  // ovl stays high for one more clock: a pulse of 2

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last <= 1'b0;
            run <= '0;
            ovl <= 1'b0;
            pulse_left <= 1'b0;
        end else if (ovl) begin
            // PULSE: hold the count at zero until the loop is released
            run <= '0;
            pulse_left <= 1'b0;
            ovl <= pulse_left;
        end else if (run == 0 || bitstream != last) begin
            // a new run starts with this bit
            last <= bitstream;
            run <= 4'd1;
        end else if (run == 4'(RUN - 1)) begin
            // this is the 16th equal bit
            run <= '0;
            ovl <= 1'b1;
            pulse_left <= 1'b1;
        end else begin
            run <= run + 1'b1;
        end
    end

endmodule
