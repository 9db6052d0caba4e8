// Logic of the third-order variant sdm3: the calibration search and the overload reset on one clock.
`timescale 1ns / 1ps

module sdm3_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,        // a rising edge restarts the search
    input  logic       comp,       // calibration comparator, 1 when v(cap) > vth
    input  logic       bitstream,  // the modulator's output bit, as the DAC holds it
    output logic [4:0] trim,
    output logic       charge,
    output logic       reset,
    output logic       cal_clk,
    output logic       done,
    output logic       ovl         // 1 closes the switches across Cint and the resonator capacitors
);

    cal_sar search (
        .clk,
        .rst_n,
        .cal,
        .comp,
        .trim,
        .charge,
        .reset,
        .cal_clk,
        .done
    );

    ovl_reset overload (
        .clk,
        .rst_n,
        .bitstream,
        .ovl
    );

endmodule
