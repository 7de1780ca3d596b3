// ----------------------------------------------------------------------
// fritone.va  behavioural model of the wake-up channel
// ----------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module fritone_model(inp, inn, bp, vint, cmp, vdd, vss);
    inout inp, inn, bp, vint, cmp, vdd, vss;
    electrical inp, inn, bp, vint, cmp, vdd, vss;

    // biquad states of each half: x, w = tau dx/dt and u = tau dw/dt
    electrical xp, wp, up, xn, wn, un;
    // servo, band limit and comparator states
    electrical servo, band, hyst;

    // ==================================================================
    // Parameters
    // ==================================================================

    // transconductor, per side
    parameter real gmi     = 18e-6   from (0:inf);
    parameter real ilim    = 1.9e-6  from (0:inf);
    parameter real cin     = 0.2e-12 from [0:inf);

    // biquad half
    parameter real gm1     = 48e-6   from (0:inf);
    parameter real n1      = 1.3     from (0:inf);
    parameter real gds1    = 0;
    parameter real gm2     = 1e-6    from (0:inf);
    parameter real n2      = 1.0     from (0:inf);
    parameter real gm3     = 40e-6   from (0:inf);
    parameter real k       = 1.0     from (0:inf);
    parameter real c1      = 1.1e-12 from (0:inf);
    parameter real c2      = 1.1e-12 from (0:inf);
    parameter real cx      = 40e-15  from [0:inf);
    parameter real gmm     = 0;
    parameter real cgs1    = 0       from [0:inf);

    // current amplifier and servo
    parameter real gain    = 5       from (0:inf);
    parameter real fband   = 1.2e6   from (0:inf);
    parameter real fservo  = 20e3    from (0:inf);

    // rectifier and integrator
    parameter real rect    = 1.0     from (0:inf);
    parameter real ismooth = 0.5e-9  from (0:inf);
    parameter real ith     = 24e-9   from (0:inf);
    parameter real cint    = 0.8e-12 from (0:inf);
    parameter real vknee   = 0.05    from (0:inf);
    parameter real vtop    = 0.2     from [0:inf);

    // comparator
    parameter real vtrip   = 0.3     from (0:inf);
    parameter real vhyst   = 0.03    from [0:inf);
    parameter real vsmooth = 2e-3    from (0:inf);
    parameter real tcmp    = 0.2e-6  from (0:inf);

    // time scale of the biquad's derivative state
    parameter real tau     = 1e-6    from (0:inf);

    // unit conductance of the state nodes
    parameter real gunit   = 1e-6    from (0:inf);

    real gt, beta, g3e, a0, a1, a2, a3, b1, b2;
    real vd, igm, copyp, copyn, d, y, irect, isink, target;

    analog begin

        // ==============================================================
        // Pole polynomial of a half
        // ==============================================================

        // a0 + a1 s + a2 s^2 with Cx bridging n and m, gds1 from m to T and
        // gmm from m to VSS. For gds1 = gmm = cx = 0 and n2 = 1 it is
        // g3e + s (C1 (1+k) + C2) + s^2 C1 C2 / gm2.
        gt   = n1 * gm1 + gm3 + gds1;
        beta = (n1 * gm1 + gds1) / gt;
        g3e  = gm3 * (gm1 + gds1 / n2) / gt;
        a0   = g3e + gmm / n2;
        a1   = c1 * (1 + k) + c2 / n2
             + (c1 * (gmm + gds1 * gm3 / gt) + cx * (gmm + gm3 * (gm1 + gds1) / gt)) / (n2 * gm2)
             + cx * k * (1 - 1 / n2);
        a2   = (c1 * c2 + cx * (c1 + c2)) / (n2 * gm2);

        // M1's gate-source capacitance from n to T. It feeds the current into
        // T forward onto n, which lowers the band-pass gain by some 7%, and
        // adds a third pole near gt / cgs1, far above the band.
        a1   = a1 + cgs1 * (gds1 * gmm + k * gds1 * gm2 * (n2 - 1) + gds1 * gm3
                            + gmm * ((n1 - 1) * gm1 + gm2 + gm3)
                            + k * n2 * gm2 * (n1 - 1) * gm1 + (1 + k) * n2 * gm2 * gm3) / (n2 * gm2 * gt);
        a2   = a2 + cgs1 * (c1 * (gds1 + gmm + (1 + k) * n2 * gm2) + c2 * (gds1 + (n1 - 1) * gm1 + gm2 + gm3)
                            + cx * (gmm + k * (n2 - 1) * gm2 + gm3)) / (n2 * gm2 * gt);
        a3   = cgs1 * (c1 * c2 + cx * (c1 + c2)) / (n2 * gm2 * gt);

        // copy current over the current into T: (- b1 s + b2 s^2) / (a0 + a1 s + a2 s^2 + a3 s^3)
        b1   = k * beta * (c1 + cx * (1 - 1 / n2)) + k * cgs1 * (n2 * (n1 - 1) * gm1 + gds1 * (n2 - 1) - gmm) / (n2 * gt);
        b2   = k * cgs1 * (c2 - cx * (n2 - 1)) / (n2 * gt);

        // ==============================================================
        // Transconductor
        // ==============================================================

        vd  = V(inp, inn);
        igm = ilim * tanh(gmi * vd / ilim);
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));

        // ==============================================================
        // Biquad halves
        // ==============================================================

        I(xp) <+ a0 * V(xp) + a1 / tau * V(wp) + a2 / (tau * tau) * V(up) + a3 / (tau * tau) * ddt(V(up)) - igm;
        I(wp) <+ gunit * (V(wp) - tau * ddt(V(xp)));
        I(up) <+ gunit * (V(up) - tau * ddt(V(wp)));
        I(xn) <+ a0 * V(xn) + a1 / tau * V(wn) + a2 / (tau * tau) * V(un) + a3 / (tau * tau) * ddt(V(un)) + igm;
        I(wn) <+ gunit * (V(wn) - tau * ddt(V(xn)));
        I(un) <+ gunit * (V(un) - tau * ddt(V(wn)));

        copyp = -b1 / tau * V(wp) + b2 / (tau * tau) * V(up);
        copyn = -b1 / tau * V(wn) + b2 / (tau * tau) * V(un);
        d     = copyp - copyn;
        // A bench holds bp at VSS to read d. The leak keeps an open bp defined.
        I(bp, vss) <+ d + gunit * V(bp, vss);

        // ==============================================================
        // Servo, amplifier and band limit
        // ==============================================================

        // servo and band states hold currents, one volt to the microampere
        I(servo) <+ gunit * (V(servo) - 1e6 * d + ddt(V(servo)) / (2 * `M_PI * fservo));
        I(band)  <+ gunit * (V(band) - gain * (1e6 * d - V(servo)) + ddt(V(band)) / (2 * `M_PI * fband));
        y = 1e-6 * V(band);

        // ==============================================================
        // Rectifier and integrator
        // ==============================================================

        // The rectifier's mirrors leave saturation within vtop of VDD.
        irect = rect * (sqrt(y * y + ismooth * ismooth) - ismooth)
              * 0.5 * (1 - tanh((V(vint, vss) - V(vdd, vss) + vtop) / vknee));

        // The sink falls off below vknee, as the real sink leaves saturation,
        // and turns to a small source below VSS, which clamps VINT smoothly.
        isink = ith * tanh(V(vint, vss) / vknee);
        I(vint, vss) <+ ddt(cint * V(vint, vss)) + isink - irect;

        // ==============================================================
        // Comparator
        // ==============================================================

        // hyst moves between 0 and 1, and the trip level falls by vhyst while it is high
        target = 0.5 * (1 + tanh((V(vint, vss) - vtrip + vhyst * V(hyst)) / vsmooth));
        I(hyst) <+ gunit * (V(hyst) - target + tcmp * ddt(V(hyst)));
        I(cmp, vss) <+ (V(cmp, vss) - V(hyst) * V(vdd, vss)) / 1e3;
    end
endmodule
