// Calibration search with its ports packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module cal_sar_cosim (
    input  logic [3:0] stimulus,  // clk rst_n cal comp
    output logic [8:0] response   // trim[4:0] charge reset cal_clk done
);

    cal_sar search (
        .clk    (stimulus[3]),
        .rst_n  (stimulus[2]),
        .cal    (stimulus[1]),
        .comp   (stimulus[0]),
        .trim   (response[8:4]),
        .charge (response[3]),
        .reset  (response[2]),
        .cal_clk(response[1]),
        .done   (response[0])
    );

endmodule
