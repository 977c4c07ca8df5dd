// Hogpass behavioural model

`include "disciplines.vams"

// The ladder is written in differential quantities. Each internal node holds the
// differential voltage of a ladder node, and a current into it is the difference of
// the currents into the two sides, so every capacitance and conductance below is the
// value of one side. A unit is one transconductor with one node load, as drawn.
// Continuous time only, because OpenVAF gives wrong results for cross, timer,
// transition, idtmod and absdelay.
module hogpass_model(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;
    electrical n1, n2, n3;

    // unit transconductor with its node load
    parameter real gm = 1.0e-3 from (0:inf);        // small-signal gm, S
    parameter real g3 = 0.0;                        // cubic term of the output current, A/V^3
    parameter real go = 0.0;                        // output conductance with the node load, S
    parameter real go3 = 0.0;                       // its cubic term, A/V^3
    parameter real sw = 0.0 from [0:inf);           // white output current noise, A^2/Hz
    parameter real kf = 0.0 from [0:inf);           // flicker noise, density kf/f in A^2/Hz

    // Capacitance a side, wiring included. cij is the charge that node i draws as node j
    // moves, which gate-drain overlap and the transconductors' own delay make unequal.
    parameter real c1 = 600e-15 from (0:inf);
    parameter real c2 = 1200e-15 from (0:inf);
    parameter real c3 = 600e-15 from (0:inf);
    parameter real cin = 0.0 from [0:inf);
    parameter real c1in = 0.0;
    parameter real cin1 = 0.0;
    parameter real c12 = 0.0;
    parameter real c21 = 0.0;
    parameter real c23 = 0.0;
    parameter real c32 = 0.0;

    // buffer on node 3, with its replica on node 1
    parameter real a1 = 1.0;                        // gain
    parameter real a3 = 0.0;                        // cubic term, V/V^3
    parameter real gob = 1.0e-3 from (0:inf);       // output conductance a side, S
    parameter real cbo = 0.0 from [0:inf);          // output capacitance a side
    parameter real cbi = 0.0 from [0:inf);          // input capacitance a side
    parameter real vocm = 0.7;                      // output common mode, V
    parameter real sbw = 0.0 from [0:inf);          // white output current noise, A^2/Hz
    parameter real kbf = 0.0 from [0:inf);          // flicker noise, density kbf/f in A^2/Hz

    real vin, v1, v2, v3, vo;

    // output current of one unit, inverting, for a differential input v
    analog function real unit;
        input v;
        real v;
        unit = -(gm * v + g3 * v * v * v);
    endfunction

    // current that one unit's output and node load draw at a differential node voltage v
    analog function real load;
        input v;
        real v;
        load = go * v + go3 * v * v * v;
    endfunction

    analog begin
        vin = V(inp, inn);
        v1 = V(n1, vss);
        v2 = V(n2, vss);
        v3 = V(n3, vss);

        // input pins
        I(inp, vss) <+ cin * ddt(V(inp, vss)) + cin1 / 2 * ddt(v1);
        I(inn, vss) <+ cin * ddt(V(inn, vss)) - cin1 / 2 * ddt(v1);

        // node 1: input pair with crossed inputs, termination, return from node 2
        I(n1, vss) <+ (c1 + cbi) * ddt(v1) + c1in * ddt(vin) + c12 * ddt(v2) + 4 * load(v1)
                      - (-2 * unit(vin) + unit(v1) + unit(v2));
        I(n1, vss) <+ white_noise(4 * sw, "node1");
        I(n1, vss) <+ flicker_noise(4 * kf, 1.0, "node1_flicker");

        // node 2: from node 1 crossed, and from node 3
        I(n2, vss) <+ c2 * ddt(v2) + c21 * ddt(v1) + c23 * ddt(v3) + 2 * load(v2)
                      - (-unit(v1) + unit(v3));
        I(n2, vss) <+ white_noise(2 * sw, "node2");
        I(n2, vss) <+ flicker_noise(2 * kf, 1.0, "node2_flicker");

        // node 3: from node 2 crossed, termination
        I(n3, vss) <+ (c3 + cbi) * ddt(v3) + c32 * ddt(v2) + 2 * load(v3)
                      - (-unit(v2) + unit(v3));
        I(n3, vss) <+ white_noise(2 * sw, "node3");
        I(n3, vss) <+ flicker_noise(2 * kf, 1.0, "node3_flicker");

        // buffer: gain behind its output conductance
        vo = a1 * v3 + a3 * v3 * v3 * v3;
        I(outp, vss) <+ gob * (V(outp, vss) - vocm - vo / 2) + cbo * ddt(V(outp, vss));
        I(outn, vss) <+ gob * (V(outn, vss) - vocm + vo / 2) + cbo * ddt(V(outn, vss));
        I(outp, vss) <+ white_noise(sbw / 2, "buffer_p");
        I(outp, vss) <+ flicker_noise(kbf / 2, 1.0, "buffer_p_flicker");
        I(outn, vss) <+ white_noise(sbw / 2, "buffer_n");
        I(outn, vss) <+ flicker_noise(kbf / 2, 1.0, "buffer_n_flicker");
    end
endmodule
