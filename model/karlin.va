// karlin behavioural model: integrator, buffer and steering pair, fitted per corner by model/fit.py.
`include "constants.vams"
`include "disciplines.vams"

// INTEGRATOR
// I = G_m0 V_L tanh(p(u) / V_L), with p(u) = u + c3 u^3 + c5 u^5 and u the filtered input less its offset.
// At range 1 G_m0 takes gm_ratio and r_o its inverse, which the schematic's r_o meets within 3% at tt,
// ss_hot and ff_cold. V_L and the polynomial do not change with the range.
module karlin_int(inp, inn, out, vss);
    inout inp, inn, out, vss;
    electrical inp, inn, out, vss, inpf, innf;

    parameter real gm0 = 6.7e-6 from (0:inf);     // zero-input transconductance, S
    parameter real vl = 0.5 from (0:inf);         // linear range of the tanh, V
    parameter real c3 = 0.0;                      // odd shaping, 1/V^2
    parameter real c5 = 0.0;                      // odd shaping, 1/V^4
    parameter real vos = 0.0;                     // input that nulls the current, V
    parameter real vout0 = 1.0;                   // output level of the DC transfer, V
    parameter real ro = 1e10 from (0:inf);        // output resistance at range 0, sets the DC gain
    parameter integer range = 0 from [0:1];       // RANGE input, 1 for the half output stack
    parameter real gm_ratio = 0.5 from (0:inf);   // G_m0 at range 1 over G_m0 at range 0
    parameter real cint = 20e-12 from (0:inf);    // integration capacitance
    parameter real rf = 189e3 from (0:inf);       // input filter resistance, each side
    parameter real cf = 2e-12 from (0:inf);       // input filter capacitance, each side

    real u, p, gm, rout;

    analog begin
        gm = range ? gm0 * gm_ratio : gm0;
        rout = range ? ro / gm_ratio : ro;

        I(inp, inpf) <+ V(inp, inpf) / rf;
        I(inpf, vss) <+ cf * ddt(V(inpf, vss));
        I(inn, innf) <+ V(inn, innf) / rf;
        I(innf, vss) <+ cf * ddt(V(innf, vss));

        u = V(inpf, innf) - vos;
        p = u + c3 * pow(u, 3) + c5 * pow(u, 5);
        I(out, vss) <+ -gm * vl * tanh(p / vl);
        I(out, vss) <+ (V(out, vss) - vout0) / rout;
        I(out, vss) <+ cint * ddt(V(out, vss));
    end
endmodule

// BUFFER
// One internal node: a tanh-limited transconductor into r1 and c1 sets A_0, the gain-bandwidth
// and the slew rate. Rail ripple enters at the input through a one-pole high-pass, so that the
// follower's own loop does not suppress the coupling that was measured around it.
module karlin_buf(inp, inm, out, vdd, vss);
    inout inp, inm, out, vdd, vss;
    electrical inp, inm, out, vdd, vss, n1, nl;

    parameter real a0 = 1e4 from (0:inf);         // open-loop DC gain
    parameter real gbw = 6.5e6 from (0:inf);      // open-loop unity-gain frequency, Hz
    parameter real sr = 5e6 from (0:inf);         // slew rate, V/s
    parameter real rout = 1e3 from (0:inf);       // open-loop output resistance
    parameter real kdd = 0.05;                    // rail to output coupling above fdd, in the follower
    parameter real fdd = 40e6 from (0:inf);       // pole of that coupling, Hz
    parameter real vmid = 1.0;                    // internal node's rest level, V
    parameter real c1 = 1e-12 from (0:inf);       // internal node capacitance, a scale only

    real gm1, islew, r1;

    analog begin
        gm1 = `M_TWO_PI * gbw * c1;
        islew = sr * c1;
        r1 = a0 / gm1;

        I(nl, vss) <+ V(nl, vdd);
        I(nl, vss) <+ ddt(V(nl, vss)) / (`M_TWO_PI * fdd);

        I(n1, vss) <+ -islew * tanh(gm1 * (V(inp, inm) + kdd * V(vdd, nl)) / islew);
        I(n1, vss) <+ (V(n1, vss) - vmid) / r1;
        I(n1, vss) <+ c1 * ddt(V(n1, vss));

        I(out, n1) <+ V(out, n1) / rout;
    end
endmodule

// STEERING PAIR
// The pair sinks I_tail / 2 + i / 2 from OUTN and I_tail / 2 - i / 2 from OUTP,
// with i = I_tail tanh(G_s (V(ctl) - vc0) / I_tail).
module karlin_steer(ctl, outp, outn, vss);
    inout ctl, outp, outn, vss;
    electrical ctl, outp, outn, vss;

    parameter real gs = 180e-6 from (0:inf);      // differential transconductance at balance, S
    parameter real itail = 48e-6 from (0:inf);    // tail current, A
    parameter real vc0 = 1.0;                     // control level at balance, V
    parameter real cout = 50e-15 from [0:inf);    // capacitance at each output

    real i;

    analog begin
        i = itail * tanh(gs * (V(ctl, vss) - vc0) / itail);
        I(outn, vss) <+ itail / 2 + i / 2;
        I(outp, vss) <+ itail / 2 - i / 2;
        I(outn, vss) <+ cout * ddt(V(outn, vss));
        I(outp, vss) <+ cout * ddt(V(outp, vss));
    end
endmodule
