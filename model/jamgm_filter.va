// Jamgm filter, differential mode: the two-integrator gm-C loop with its parasitics and output buffer

`include "disciplines.vams"
`include "constants.vams"

// One transconductor: the doublet's odd transfer curve, two equal mirror poles on its output current,
// and its input and output admittances. Current gm/2 * v flows into op and out of on.
`define TRANSCONDUCTOR(ip, in, op, on, mirror, out) \
    I(mirror) <+ V(mirror) - curve(V(ip, in), gm, g3, g5) / gm; \
    I(mirror) <+ ddt(tau_mirror * V(mirror)); \
    I(out) <+ V(out) - V(mirror); \
    I(out) <+ ddt(tau_mirror * V(out)); \
    I(on, op) <+ 0.5 * gm * V(out); \
    I(op) <+ gout * V(op) + ddt(cout * V(op)); \
    I(on) <+ gout * V(on) + ddt(cout * V(on)); \
    I(ip) <+ ddt(cin * V(ip)); \
    I(in) <+ ddt(cin * V(in));

module jamgm_filter(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // integrator nodes and the capacitor plates behind their rppd
    electrical n1p, n1n, n2p, n2n, t1p, t1n, t2p, t2n;
    // mirror states of Gm1 to Gm4
    electrical m1, o1, m2, o2, m3, o3, m4, o4;

    // transconductor, per cell
    parameter real gm = 400e-6 from (0:inf);
    parameter real g3 = 0;
    parameter real g5 = 0;
    parameter real f_mirror = 1.3e9 from (0:inf);
    parameter real gout = 20e-6 from [0:inf);
    parameter real cout = 20e-15 from [0:inf);
    parameter real cin = 50e-15 from [0:inf);

    // integrating capacitors and their series rppd, per side
    parameter real c1 = 590e-15 from (0:inf);
    parameter real r1 = 110 from [0:inf);
    parameter real c2 = 240e-15 from (0:inf);
    parameter real r2 = 240 from [0:inf);

    // other loads on each node side: wire, CMFB sense and correction, hold switch off
    parameter real cwire1 = 12e-15 from [0:inf);
    parameter real cwire2 = 15e-15 from [0:inf);
    parameter real gcmfb = 5e-6 from [0:inf);
    parameter real ccmfb = 15e-15 from [0:inf);
    parameter real chold = 2.4e-15 from [0:inf);

    // source follower, per side, and the ADC input
    parameter real abuf = 0.94 from (0:inf);
    parameter real gbuf = 1.6e-3 from (0:inf);
    parameter real cgs_buf = 0 from [0:inf);
    parameter real cgd_buf = 0 from [0:inf);
    parameter real cout_buf = 0 from [0:inf);
    parameter real cload = 250e-15 from [0:inf);

    real tau_mirror;

    analog function real curve;
        input v, gm, g3, g5;
        real v, gm, g3, g5;
        curve = gm * v + g3 * pow(v, 3) + g5 * pow(v, 5);
    endfunction

    analog begin
        tau_mirror = 1 / (2 * `M_PI * f_mirror);

        // Gm1 input, Gm2 feedback into node 1, Gm3 node 1 to node 2, Gm4 damping
        `TRANSCONDUCTOR(inp, inn, n1p, n1n, m1, o1)
        `TRANSCONDUCTOR(n2p, n2n, n1n, n1p, m2, o2)
        `TRANSCONDUCTOR(n1p, n1n, n2p, n2n, m3, o3)
        `TRANSCONDUCTOR(n2p, n2n, n2n, n2p, m4, o4)

        // integrating capacitors
        I(n1p, t1p) <+ V(n1p, t1p) / r1;
        I(n1n, t1n) <+ V(n1n, t1n) / r1;
        I(t1p) <+ ddt(c1 * V(t1p));
        I(t1n) <+ ddt(c1 * V(t1n));
        I(n2p, t2p) <+ V(n2p, t2p) / r2;
        I(n2n, t2n) <+ V(n2n, t2n) / r2;
        I(t2p) <+ ddt(c2 * V(t2p));
        I(t2n) <+ ddt(c2 * V(t2n));

        // node loads
        I(n1p) <+ gcmfb * V(n1p) + ddt((cwire1 + ccmfb + chold) * V(n1p));
        I(n1n) <+ gcmfb * V(n1n) + ddt((cwire1 + ccmfb + chold) * V(n1n));
        I(n2p) <+ gcmfb * V(n2p) + ddt((cwire2 + ccmfb + chold) * V(n2p));
        I(n2n) <+ gcmfb * V(n2n) + ddt((cwire2 + ccmfb + chold) * V(n2n));

        // output buffer and load
        I(outp) <+ gbuf * (V(outp) - abuf * V(n2p)) + ddt((cout_buf + cload) * V(outp));
        I(outn) <+ gbuf * (V(outn) - abuf * V(n2n)) + ddt((cout_buf + cload) * V(outn));
        I(n2p, outp) <+ ddt(cgs_buf * V(n2p, outp));
        I(n2n, outn) <+ ddt(cgs_buf * V(n2n, outn));
        I(n2p) <+ ddt(cgd_buf * V(n2p));
        I(n2n) <+ ddt(cgd_buf * V(n2n));
    end
endmodule
