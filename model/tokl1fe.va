`include "constants.vams"
`include "disciplines.vams"

module tokl1fe_model(rfp, rfn, lop, lon, bbp, bbn, gnd);
    inout rfp, rfn, lop, lon, bbp, bbn, gnd;
    electrical rfp, rfn, lop, lon, bbp, bbn, gnd;
    electrical lna_in, ifp, ifn;

    // lna at 1.575 GHz
    parameter real r_in = 100 from (0:inf);
    parameter real a1 = 7 from (0:inf);
    parameter real a3 = 0;
    parameter real en = 0 from [0:inf);

    // lo buffer and switching quad
    parameter real r_lo = 5e3 from (0:inf);
    parameter real g_lo = 10 from (0:inf);
    parameter real v_q = 0.25 from (0:inf);
    parameter real v_sw = 0.05 from (0:inf);

    // rf transconductor
    parameter real gm1 = 20e-3 from (0:inf);
    parameter real gm3 = 0;
    parameter real in_if = 0 from [0:inf);

    // load and low-pass
    parameter real r_load = 556 from (0:inf);
    parameter real r_lp = 480 from (0:inf);
    parameter real c_lp = 20e-12 from (0:inf);

    real v_in, v_lna, i_rf, v_quad, i_if;

    analog begin
        I(rfp, rfn) <+ V(rfp, rfn)/r_in;
        V(lna_in, gnd) <+ V(rfp, rfn) + white_noise(en*en, "lna");
        v_in = V(lna_in, gnd);
        v_lna = a1*v_in + a3*v_in*v_in*v_in;

        I(lop, lon) <+ V(lop, lon)/r_lo;
        v_quad = v_q*tanh(g_lo*V(lop, lon)/v_q);

        i_rf = gm1*v_lna + gm3*v_lna*v_lna*v_lna;
        i_if = i_rf*tanh(v_quad/v_sw);

        I(ifp, gnd) <+ V(ifp, gnd)*2/r_load;
        I(ifn, gnd) <+ V(ifn, gnd)*2/r_load;
        I(ifp, ifn) <+ i_if + white_noise(in_if*in_if, "mixer");

        I(ifp, bbp) <+ V(ifp, bbp)/r_lp;
        I(ifn, bbn) <+ V(ifn, bbn)/r_lp;
        I(bbp, bbn) <+ c_lp*ddt(V(bbp, bbn));
    end
endmodule
