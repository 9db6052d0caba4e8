// Overload reset with its ports packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module ovl_reset_cosim (
    input  logic [2:0] stimulus,  // clk rst_n bitstream
    output logic [0:0] response   // ovl
);

    ovl_reset overload (
        .clk      (stimulus[2]),
        .rst_n    (stimulus[1]),
        .bitstream(stimulus[0]),
        .ovl      (response[0])
    );

endmodule
