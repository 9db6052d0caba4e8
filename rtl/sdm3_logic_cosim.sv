// sdm3's logic (rtl/sdm3_logic.sv: the calibration search and the overload reset) with its ports
// packed into one input and one output vector for ngspice's d_cosim. Icarus runs one simulation a
// process, so sdm3's transient holds both blocks in this one.
`timescale 1ns / 1ps

module sdm3_logic_cosim (
    input  logic [4:0] stimulus,  // clk rst_n cal comp bitstream
    output logic [9:0] response   // trim[4:0] charge reset cal_clk done ovl
);

    sdm3_logic logic_top (
        .clk      (stimulus[4]),
        .rst_n    (stimulus[3]),
        .cal      (stimulus[2]),
        .comp     (stimulus[1]),
        .bitstream(stimulus[0]),
        .trim     (response[9:5]),
        .charge   (response[4]),
        .reset    (response[3]),
        .cal_clk  (response[2]),
        .done     (response[1]),
        .ovl      (response[0])
    );

endmodule
