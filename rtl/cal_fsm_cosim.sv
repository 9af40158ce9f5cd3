`timescale 1ns / 1ps

// vectors big-endian, in the node order of the d_cosim instance:
//   ins  = {cmp, en, rst_n, clk}
//   outs = {done, trim[5:0], hyst_en, tie}
module cal_fsm_cosim (
    input  logic [3:0] ins,
    output logic [8:0] outs
);

    cal_fsm u_fsm (
        .clk     (ins[0]),
        .rst_n   (ins[1]),
        .en      (ins[2]),
        .cmp     (ins[3]),
        .tie     (outs[0]),
        .hyst_en (outs[1]),
        .trim    (outs[7:2]),
        .done    (outs[8])
    );

endmodule
