// sdm3's two logic blocks, the calibration search and the overload reset, with their ports packed
// into one input and one output vector for ngspice's d_cosim. Icarus runs one simulation a process,
// so the two blocks that sdm3's transient holds share one.
`timescale 1ns / 1ps

module sdm3_cosim (
    input  logic [4:0] stimulus,  // clk rst_n cal comp bitstream
    output logic [9:0] response   // trim[4:0] charge reset cal_clk done ovl
);

    cal_sar search (
        .clk    (stimulus[4]),
        .rst_n  (stimulus[3]),
        .cal    (stimulus[2]),
        .comp   (stimulus[1]),
        .trim   (response[9:5]),
        .charge (response[4]),
        .reset  (response[3]),
        .cal_clk(response[2]),
        .done   (response[1])
    );

    ovl_reset overload (
        .clk      (stimulus[4]),
        .rst_n    (stimulus[3]),
        .bitstream(stimulus[0]),
        .ovl      (response[0])
    );

endmodule
