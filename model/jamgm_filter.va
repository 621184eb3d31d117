// Jamgm filter, differential mode: the two-integrator gm-C loop with its parasitics and output buffer

`include "disciplines.vams"
`include "constants.vams"

// One transconductor's transfer: the doublet's odd curve, then two equal mirror poles on its output
// current, which flows into output_p and out of output_n (gm/2 per volt of differential input)
`define TRANSCONDUCTOR(input_p, input_n, output_p, output_n, first, second) \
    I(first) <+ V(first) - curve(V(input_p, input_n), gm, g3, g5) / gm; \
    I(first) <+ ddt(tau_mirror * V(first)); \
    I(second) <+ V(second) - V(first); \
    I(second) <+ ddt(tau_mirror * V(second)); \
    I(output_n, output_p) <+ 0.5 * gm * V(second);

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
    parameter real r1 = 110 from (0:inf);
    parameter real c2 = 240e-15 from (0:inf);
    parameter real r2 = 240 from (0:inf);

    // other loads on each node side: wire, CMFB sense and correction, hold switch off
    parameter real cwire1 = 12e-15 from [0:inf);
    parameter real cwire2 = 15e-15 from [0:inf);
    parameter real gcmfb = 5e-6 from [0:inf);
    parameter real ccmfb = 15e-15 from [0:inf);
    parameter real chold = 2.4e-15 from [0:inf);

    // source follower, per side, and the ADC input
    parameter real abuf = 0.94 from (0:inf);
    parameter real abuf3 = 0;
    parameter real abuf5 = 0;
    parameter real gbuf = 1.6e-3 from (0:inf);
    parameter real cgs_buf = 0 from [0:inf);
    parameter real cgd_buf = 0 from [0:inf);
    parameter real cout_buf = 0 from [0:inf);
    parameter real cload = 250e-15 from [0:inf);

    real tau_mirror, g_node1, c_node1, g_node2, c_node2;

    // odd transfer curve to fifth order
    analog function real curve;
        input v, a1, a3, a5;
        real v, a1, a3, a5;
        curve = a1 * v + a3 * pow(v, 3) + a5 * pow(v, 5);
    endfunction

    analog begin
        tau_mirror = 1 / (2 * `M_PI * f_mirror);

        // Node 1 carries the outputs of Gm1 and Gm2 and the input of Gm3. Node 2 carries the outputs of
        // Gm3 and Gm4, the inputs of Gm2 and Gm4 and the buffer's gate. Each node's loads are summed into
        // one term because OpenVAF counted two equal ddt() terms from two cells on one node only once.
        g_node1 = 2 * gout + gcmfb;
        c_node1 = 2 * cout + cin + cwire1 + ccmfb + chold;
        g_node2 = 2 * gout + gcmfb;
        c_node2 = 2 * cout + 2 * cin + cwire2 + ccmfb + chold + cgd_buf;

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
        I(inp) <+ ddt(cin * V(inp));
        I(inn) <+ ddt(cin * V(inn));
        I(n1p) <+ g_node1 * V(n1p) + ddt(c_node1 * V(n1p));
        I(n1n) <+ g_node1 * V(n1n) + ddt(c_node1 * V(n1n));
        I(n2p) <+ g_node2 * V(n2p) + ddt(c_node2 * V(n2p));
        I(n2n) <+ g_node2 * V(n2n) + ddt(c_node2 * V(n2n));

        // output buffer and load
        I(outp) <+ gbuf * (V(outp) - curve(V(n2p), abuf, abuf3, abuf5)) + ddt((cout_buf + cload) * V(outp));
        I(outn) <+ gbuf * (V(outn) - curve(V(n2n), abuf, abuf3, abuf5)) + ddt((cout_buf + cload) * V(outn));
        I(n2p, outp) <+ ddt(cgs_buf * V(n2p, outp));
        I(n2n, outn) <+ ddt(cgs_buf * V(n2n, outn));
    end
endmodule
