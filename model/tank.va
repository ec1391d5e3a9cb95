// Two-node Colpitts tank of ANDOC with a cubic pair and an inversion-mode varactor.

`include "constants.vams"
`include "disciplines.vams"

module tank(basep, basen, emitp, emitn, vtune, vgate, vdd, gnd);
    inout basep, basen, emitp, emitn, vtune, vgate, vdd, gnd;
    electrical basep, basen, emitp, emitn, vtune, vgate, vdd, gnd;
    electrical tap, lossp, lossn;
    electrical gap, gan, gbp, gbn;          // varactor gates, early (a) and late (b) segments
    electrical chap, chan, chbp, chbn;      // varactor channels
    electrical baseenv1, baseenv, emitenv1, emitenv;    // squared amplitudes, in V^2

    branch (basep, lossp) lbp;
    branch (basen, lossn) lbn;

    // TANK INDUCTORS
    parameter real lb = 55.2e-12 from (0:inf);
    parameter real rl = 1.78 from [0:inf);      // series loss
    parameter real cpar = 2e-15 from [0:inf);
    parameter real rcm = 300 from (0:inf);

    // FIXED BASE LOAD
    parameter real cb = 20e-15 from [0:inf);
    parameter real gb = 1e-3;                   // may be negative: rb and the pair reach the base
    parameter real gb2 = 0.0;                   // growth with the squared base amplitude: the pair's
    parameter real cb2 = 0.0;                   // base-collector junction and the buffer's input

    // PAIR: i = i0 + g1 v - g3 v^3 with v = v_be about its bias
    parameter real i0 = 4.5e-3 from [0:inf);
    parameter real g1 = 0.17 from [0:inf);
    parameter real g3 = 1.0 from [0:inf);
    parameter real gpi = 1e-3 from [0:inf);
    parameter real c1 = 150e-15 from [0:inf);   // C1, its wiring and the depletion charge
    parameter real tau = 0.3e-12 from [0:inf);  // diffusion charge per unit of collector current
    parameter real taud = 0.8e-12 from [0:inf); // lag of the collector current behind v_be

    // EMITTER NODE
    parameter real ce = 30e-15 from [0:inf);
    parameter real ge = 1e-4 from [0:inf);
    parameter real ge2 = 0.0;                   // growth with the squared emitter amplitude: the
    parameter real ce2 = 0.0;                   // tail's quasi-saturation at the bottom of the swing

    // AMPLITUDE ENVELOPES
    parameter real tenv = 25e-12 from (0:inf);  // per stage of the two-stage low-pass

    // VARACTOR BRANCHES: coupling capacitor, gate node, gate resistor, unit count
    parameter real cca = 183e-15 from (0:inf);
    parameter real ccb = 110e-15 from (0:inf);
    parameter real cwa = 5e-15 from [0:inf);
    parameter real cwb = 5e-15 from [0:inf);
    parameter real rga = 1.6e3 from (0:inf);
    parameter real rgb = 2.2e3 from (0:inf);
    parameter real ma = 4 from (0:inf);
    parameter real mb = 2 from (0:inf);
    parameter real cj = 2e-15 from [0:inf);     // source and drain to well, per unit

    // VARACTOR UNIT: threshold with body effect
    parameter real vt0 = 0.48;
    parameter real gam = 0.95 from [0:inf);
    parameter real phi = 1.08 from (0:inf);

    // gate-channel capacitance: flat part and three inversion steps
    parameter real cf0 = 2.26e-15;
    parameter real cf1 = -0.04e-15;
    parameter real cf2 = 0.0;
    parameter real ca1 = 3.7e-15;
    parameter real ca2 = 6.6e-15;
    parameter real ca3 = 3.5e-15;
    parameter real cs1 = 0.0;                   // body-bias slopes of the steps
    parameter real cs2 = 0.0;
    parameter real cs3 = 0.0;
    parameter real dx1 = 0.14;
    parameter real dx2 = 0.37;
    parameter real dx3 = 0.77;
    parameter real wx1 = 0.09 from (0:inf);
    parameter real wx2 = 0.19 from (0:inf);
    parameter real wx3 = 0.39 from (0:inf);

    // channel conductance in series with the gate-channel capacitance
    parameter real gf0 = 2.3e-3;
    parameter real gf1 = 0.0;
    parameter real ga1 = 4e-3;
    parameter real ga2 = 6e-3;
    parameter real ga3 = 6e-3;
    parameter real ex1 = 0.14;
    parameter real ex2 = 0.37;
    parameter real ex3 = 0.77;
    parameter real wg1 = 0.09 from (0:inf);
    parameter real wg2 = 0.19 from (0:inf);
    parameter real wg3 = 0.39 from (0:inf);
    parameter real gmin = 1e-4 from (0:inf);

    // depletion term, gate to well
    parameter real cd0 = 0.0;
    parameter real cd1 = 0.0;

    real vbs, vlim, vp, vn, icp, icn;

    // smoothed step and its integral
    analog function real step;
        input x;
        real x;
        step = 0.5 * (1 + tanh(x));
    endfunction

    analog function real ramp;
        input x;
        real x;
        ramp = 0.5 * (x + abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2));
    endfunction

    analog function real threshold;
        input vbs, vt0, gam, phi;
        real vbs, vt0, gam, phi;
        threshold = vt0 + gam * (sqrt(phi + max(vbs, -0.9 * phi)) - sqrt(phi));
    endfunction

    // gate charge of one unit against u = v_sg and the body bias
    analog function real qgate;
        input u, vbs, vt0, gam, phi, cf0, cf1, cf2, ca1, ca2, ca3, cs1, cs2, cs3,
            dx1, dx2, dx3, wx1, wx2, wx3;
        real u, vbs, vt0, gam, phi, cf0, cf1, cf2, ca1, ca2, ca3, cs1, cs2, cs3,
            dx1, dx2, dx3, wx1, wx2, wx3;
        real x;
        begin
            x = u - threshold(vbs, vt0, gam, phi);
            qgate = -((cf0 + cf1 * vbs + cf2 * vbs * vbs) * u
                + (ca1 + cs1 * vbs) * wx1 * ramp((x - dx1) / wx1)
                + (ca2 + cs2 * vbs) * wx2 * ramp((x - dx2) / wx2)
                + (ca3 + cs3 * vbs) * wx3 * ramp((x - dx3) / wx3));
        end
    endfunction

    analog function real gchannel;
        input u, vbs, vt0, gam, phi, gf0, gf1, ga1, ga2, ga3, ex1, ex2, ex3, wg1, wg2, wg3, gmin;
        real u, vbs, vt0, gam, phi, gf0, gf1, ga1, ga2, ga3, ex1, ex2, ex3, wg1, wg2, wg3, gmin;
        real x;
        begin
            x = u - threshold(vbs, vt0, gam, phi);
            gchannel = max(gf0 + gf1 * vbs + ga1 * step((x - ex1) / wg1)
                + ga2 * step((x - ex2) / wg2) + ga3 * step((x - ex3) / wg3), gmin);
        end
    endfunction

    analog begin
        vbs = V(vdd, vtune);

        // TANK INDUCTORS
        V(lbp) <+ lb * ddt(I(lbp));
        V(lbn) <+ lb * ddt(I(lbn));
        I(lossp, tap) <+ V(lossp, tap) / rl;
        I(lossn, tap) <+ V(lossn, tap) / rl;
        I(basep, gnd) <+ 0.5 * cpar * ddt(V(basep, gnd));
        I(basen, gnd) <+ 0.5 * cpar * ddt(V(basen, gnd));
        I(tap, gnd) <+ cpar * ddt(V(tap, gnd)) + V(tap, gnd) / rcm;

        // AMPLITUDE ENVELOPES
        // The large-signal growth of the base and emitter loads follows the squared amplitude
        // through a low-pass, so that it acts on the fundamental and makes no harmonics.
        I(baseenv1, gnd) <+ V(baseenv1, gnd) - 0.5 * V(basep, basen) * V(basep, basen)
            + tenv * ddt(V(baseenv1, gnd));
        I(baseenv, gnd) <+ V(baseenv, gnd) - V(baseenv1, gnd) + tenv * ddt(V(baseenv, gnd));
        I(emitenv1, gnd) <+ V(emitenv1, gnd) - 0.5 * V(emitp, emitn) * V(emitp, emitn)
            + tenv * ddt(V(emitenv1, gnd));
        I(emitenv, gnd) <+ V(emitenv, gnd) - V(emitenv1, gnd) + tenv * ddt(V(emitenv, gnd));

        // FIXED BASE LOAD AND ITS LARGE-SIGNAL GROWTH
        I(basep, gnd) <+ (gb + gb2 * V(baseenv, gnd)) * V(basep, gnd)
            + ddt((cb + cb2 * V(baseenv, gnd)) * V(basep, gnd));
        I(basen, gnd) <+ (gb + gb2 * V(baseenv, gnd)) * V(basen, gnd)
            + ddt((cb + cb2 * V(baseenv, gnd)) * V(basen, gnd));

        // PAIR
        // The cubic is followed up to its flat points and held there, because past them its
        // slope turns negative and the follower runs away.
        vlim = sqrt(g1 / (3 * max(g3, 1e-9)));
        vp = vlim * tanh(V(basep, emitp) / vlim);
        vn = vlim * tanh(V(basen, emitn) / vlim);
        icp = i0 + g1 * vp - g3 * vp * vp * vp;
        icn = i0 + g1 * vn - g3 * vn * vn * vn;
        I(vdd, emitp) <+ icp - taud * ddt(icp);
        I(vdd, emitn) <+ icn - taud * ddt(icn);
        I(basep, emitp) <+ gpi * V(basep, emitp) + ddt(c1 * V(basep, emitp) + tau * icp);
        I(basen, emitn) <+ gpi * V(basen, emitn) + ddt(c1 * V(basen, emitn) + tau * icn);

        // EMITTER NODE AND TAIL
        I(emitp, gnd) <+ i0 + (ge + ge2 * V(emitenv, gnd)) * V(emitp, gnd)
            + ddt((ce + ce2 * V(emitenv, gnd)) * V(emitp, gnd));
        I(emitn, gnd) <+ i0 + (ge + ge2 * V(emitenv, gnd)) * V(emitn, gnd)
            + ddt((ce + ce2 * V(emitenv, gnd)) * V(emitn, gnd));

        // COUPLING CAPACITORS AND GATE NODES
        I(emitp, gap) <+ cca * ddt(V(emitp, gap));
        I(emitn, gan) <+ cca * ddt(V(emitn, gan));
        I(emitp, gbp) <+ ccb * ddt(V(emitp, gbp));
        I(emitn, gbn) <+ ccb * ddt(V(emitn, gbn));
        I(gap, gnd) <+ V(gap, gnd) / rga + cwa * ddt(V(gap, gnd));
        I(gan, gnd) <+ V(gan, gnd) / rga + cwa * ddt(V(gan, gnd));
        I(gbp, vgate) <+ V(gbp, vgate) / rgb;
        I(gbn, vgate) <+ V(gbn, vgate) / rgb;
        I(gbp, gnd) <+ cwb * ddt(V(gbp, gnd));
        I(gbn, gnd) <+ cwb * ddt(V(gbn, gnd));

        // VARACTOR CHANNELS
        I(gap, chap) <+ ma * ddt(qgate(V(chap, gap), vbs, vt0, gam, phi, cf0, cf1, cf2, ca1, ca2, ca3,
            cs1, cs2, cs3, dx1, dx2, dx3, wx1, wx2, wx3));
        I(gan, chan) <+ ma * ddt(qgate(V(chan, gan), vbs, vt0, gam, phi, cf0, cf1, cf2, ca1, ca2, ca3,
            cs1, cs2, cs3, dx1, dx2, dx3, wx1, wx2, wx3));
        I(gbp, chbp) <+ mb * ddt(qgate(V(chbp, gbp), vbs, vt0, gam, phi, cf0, cf1, cf2, ca1, ca2, ca3,
            cs1, cs2, cs3, dx1, dx2, dx3, wx1, wx2, wx3));
        I(gbn, chbn) <+ mb * ddt(qgate(V(chbn, gbn), vbs, vt0, gam, phi, cf0, cf1, cf2, ca1, ca2, ca3,
            cs1, cs2, cs3, dx1, dx2, dx3, wx1, wx2, wx3));
        I(chap, vtune) <+ ma * V(chap, vtune) * gchannel(V(vtune, gap), vbs, vt0, gam, phi,
            gf0, gf1, ga1, ga2, ga3, ex1, ex2, ex3, wg1, wg2, wg3, gmin);
        I(chan, vtune) <+ ma * V(chan, vtune) * gchannel(V(vtune, gan), vbs, vt0, gam, phi,
            gf0, gf1, ga1, ga2, ga3, ex1, ex2, ex3, wg1, wg2, wg3, gmin);
        I(chbp, vtune) <+ mb * V(chbp, vtune) * gchannel(V(vtune, gbp), vbs, vt0, gam, phi,
            gf0, gf1, ga1, ga2, ga3, ex1, ex2, ex3, wg1, wg2, wg3, gmin);
        I(chbn, vtune) <+ mb * V(chbn, vtune) * gchannel(V(vtune, gbn), vbs, vt0, gam, phi,
            gf0, gf1, ga1, ga2, ga3, ex1, ex2, ex3, wg1, wg2, wg3, gmin);

        // SOURCE AND DRAIN JUNCTIONS
        // They hold vtune at twice the carrier, where the two sides' channel currents add.
        I(vtune, vdd) <+ 2 * (ma + mb) * cj * ddt(V(vtune, vdd));

        // DEPLETION TERM, GATE TO WELL
        I(gap, vdd) <+ ma * ddt(cd0 * V(gap, vdd) + 0.5 * cd1 * V(gap, vdd) * V(gap, vdd));
        I(gan, vdd) <+ ma * ddt(cd0 * V(gan, vdd) + 0.5 * cd1 * V(gan, vdd) * V(gan, vdd));
        I(gbp, vdd) <+ mb * ddt(cd0 * V(gbp, vdd) + 0.5 * cd1 * V(gbp, vdd) * V(gbp, vdd));
        I(gbn, vdd) <+ mb * ddt(cd0 * V(gbn, vdd) + 0.5 * cd1 * V(gbn, vdd) * V(gbn, vdd));
    end
endmodule
