`timescale 1ns / 1ps

// comparator and trim DAC seen from the FSM:
//   trip = os + lsb (trim - 32)
//   dout = 1 when vd > trip (hyst_en = 0)
//   with hyst_en = 1: set above trip + h/2, clear below trip - h/2
//   dout follows the decision after t_set
module trim_loop (
    input  real        vd_mv,     // inp - inn = env - mean
    input  real        os_mv,     // trip at mid code
    input  real        lsb_mv,    // trip step per code
    input  real        hyst_mv,   // window with hyst_en = 1
    input  real        t_set_ns,  // comparator + outbuf settling
    input  logic [5:0] trim,
    input  logic       hyst_en,
    output logic       dout
);

    real  trip_mv;
    logic s;                      // decision, before the output delay

    always @(vd_mv, os_mv, lsb_mv, hyst_mv, trim, hyst_en) begin
        trip_mv = os_mv + lsb_mv * (real'(trim) - 32.0);
        if ((^{trim, hyst_en}) === 1'bx)        s = 1'bx;   // no code yet
        else if (!hyst_en)                      s = (vd_mv > trip_mv);
        else if (vd_mv > trip_mv + hyst_mv / 2) s = 1'b1;
        else if (vd_mv < trip_mv - hyst_mv / 2) s = 1'b0;
    end

    initial dout = 1'b0;
    always @(s) dout <= #(t_set_ns) s;

endmodule
