// =============================================================================
//  sakstrip.va   event-free behavioural model of the channel
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module sakstrip(in, thr, vsh, out, vdd, vss);
    inout in, thr, vsh, out, vdd, vss;
    electrical in, thr, vsh, out, vdd, vss;
    electrical strip, csa, shaped, decision, base;

    // front end
    parameter real rin        = 1.0        from (0:inf);   // input resistance, Ohm
    parameter real cf         = 11.8e-15   from (0:inf);   // charge gain 1/cf, F
    parameter real trise      = 0.11e-6    from (0:inf);   // CSA rise, s
    parameter real tau1       = 1.52e-6    from (0:inf);   // reset time constant, small signal, s
    parameter real vreset     = 27.5e-3    from (0:inf);   // exponential scale of the reset, V
    parameter real vexpand    = 0.12       from (0:inf);   // swing that halves the effective Cf, V

    // shaper
    parameter real gain       = 4.8        from (0:inf);
    parameter real tau2       = 0.55e-6    from (0:inf);   // s
    parameter real vfeedback  = 0.18       from (0:inf);   // feedback transconductor range, V
    parameter real vswing     = 0.28       from (0:inf);   // highest swing of VSH above its baseline, V
    parameter real vlimit     = 5e-3       from (0:inf);   // softness of that limit, V
    parameter real voffset    = 0.323;                     // baseline of VSH, V

    // baseline servo, its design values: 1 nA into 16 pF, a 1:3 pair in weak inversion
    parameter real vslew      = 62.5       from [0:inf);   // tail over the integrating capacitor, V/s
    parameter real vservo     = 35e-3      from (0:inf);   // slope factor times thermal voltage, V
    parameter real sratio     = 3.0        from (0:inf);   // pair and mirror ratio

    // discriminator
    parameter real hysteresis = 3.9e-3     from [0:inf);   // V
    parameter real vlinear    = 0.2e-3     from (0:inf);   // V
    parameter real tdisc      = 5e-9       from (0:inf);   // s

    real iin, excess, reset, feedback, overdrive, error, up;

    analog begin
        // input charge
        // IN is a virtual ground through rin, and the current through it is the signal.
        I(in, vss) <+ V(in, vss) / rin;
        iin = V(in, vss) / rin;

        // strip and CSA
        // The charge first sits on the strip and reaches Cf with trise. Mf works in
        // weak inversion, so the reset current grows exponentially with the swing.
        // The CSA's effective feedback capacitance falls as cf / (1 + v / vexpand),
        // which holds its peak nearly linear while the reset already compresses;
        // the charge on it is written out, so the node conserves charge.
        I(strip) <+ trise * ddt(V(strip)) + V(strip) - trise * iin / cf;
        reset = vreset * (limexp(V(csa) / vreset) - 1.0);
        I(csa) <+ tau1 * ddt(vexpand * ln(1.0 + V(csa) / vexpand)) + reset - tau1 / trise * V(strip);

        // shaper
        // The feedback transconductor runs out of range first, which expands large
        // pulses. Above vswing the feedback is made a hundred times stiffer, which
        // stands for the output stage running out of headroom.
        excess = V(shaped) - vswing;
        if (excess > 0.0)
            excess = excess + vlimit * ln(1.0 + exp(-excess / vlimit));
        else
            excess = vlimit * ln(1.0 + exp(excess / vlimit));
        feedback = vfeedback * tanh(V(shaped) / vfeedback) + 100.0 * excess;
        I(shaped) <+ tau2 * ddt(V(shaped)) + feedback - gain * V(csa);

        // baseline servo
        // The servo integrates the pair's current on VSH - VREF, whose up part is
        // the VSH device's share of the tail and whose down part a third of the
        // rest, so a pulse pulls the baseline down at most a third as fast as a low
        // baseline pulls it up. VREF is the quiet baseline.
        error = V(shaped) + V(base);
        up = 1.0 / (1.0 + sratio * limexp(error / vservo));
        I(base) <+ ddt(V(base)) - vslew * (up - (1.0 - up) / sratio);
        V(vsh, vss) <+ voffset + V(shaped) + V(base);

        // discriminator with hysteresis
        // The decision feeds back half the hysteresis through a small pole, so the
        // comparator is bistable without an event.
        overdrive = V(vsh, thr) + 0.5 * hysteresis * V(decision);
        I(decision) <+ tdisc * ddt(V(decision)) + V(decision) - tanh(overdrive / vlinear);
        V(out, vss) <+ 0.5 * V(vdd, vss) * (1.0 + V(decision));
    end
endmodule
