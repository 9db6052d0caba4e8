// Logic of the third-order variant sdm3: the calibration search and the overload reset on one clock.
`timescale 1ns / 1ps

module sdm3_logic (
    input  logic       clk, rst_n,
    // OVERLOAD RESET
    input  logic       bitstream,  // the modulator's output bit, as the DAC holds it
    output logic       ovl,        // 1 closes the switches across Cint and the resonator capacitors
    // CALIBRATION SEARCH, ports as in cal_sar
    input  logic       cal, comp,
    output logic [4:0] trim,
    output logic       charge, reset, cal_clk, done
);

    ovl_reset overload (.clk, .rst_n, .bitstream, .ovl);

    cal_sar search (.clk, .rst_n, .cal, .comp, .trim, .charge, .reset, .cal_clk, .done);

endmodule
