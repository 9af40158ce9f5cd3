// cal_fsm_cosim: cal_fsm with one input vector and one output vector, the form
// that ngspice's d_cosim takes (simulation = "ivlng", Icarus). The bit order of
// each vector is the node order of the d_cosim instance in spice/cal_fsm_io.spice:
// the Icarus shim maps a vector big-endian, the first node in the instance's
// list to the vector's most significant bit. The instance lists
//
//   [cmp en rst_n clk]                                   -> ins  = {cmp, en, rst_n, clk}
//   [done trim5 trim4 trim3 trim2 trim1 trim0 hyst_en tie] <- outs = {done, trim[5:0], hyst_en, tie}
//
// Time unit 1 ns: the FSM has no delays of its own; the unit only sets how
// finely Icarus's time follows ngspice's.

`timescale 1ns / 1ps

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
