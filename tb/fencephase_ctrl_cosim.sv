// fencephase_ctrl gates for ngspice d_cosim

`timescale 1ns/1ps

// One input and one output vector, because d_cosim maps ports by position
// and the first node of a vector is its top bit.
module fencephase_ctrl_cosim (
    input  wire [9:0] controls,
    output wire [5:0] code
);

    fencephase_ctrl gates (
        .CLK(controls[9]),
        .RST_N(controls[8]),
        .LOAD(controls[7]),
        .UPDATE(controls[6]),
        .CODE_IN(controls[5:0]),
        .CODE(code)
    );

endmodule
