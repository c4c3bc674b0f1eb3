// Spalm behavioural model: tuning curve, amplitude and buffered sine output.
`include "constants.vams"
`include "disciplines.vams"

module spalm(vdd, vss, ibias, en, pd, vtune, outp, outn);
    inout vdd, vss, ibias, en, pd, vtune, outp, outn;
    electrical vdd, vss, ibias, en, pd, vtune, outp, outn;
    electrical phase, envelope, wake_timer, midp, midn;

    // TUNING CURVE
    // itune(vtune) is the V2I's transfer, a cubic about vtune_mid. The Miller
    // capacitance follows the pair's gm, so sqrt(itune), and 1/f^2 follows the
    // tank capacitance: 1/f^2 is a cubic in sqrt(itune) about sqrt(itune_mid).
    parameter real vtune_min = 0.2;                 // V, characterised range
    parameter real vtune_max = 1.2;                 // V
    parameter real vtune_mid = 0.7;                 // V
    parameter real itune_0 = 1.6e-3;                // A
    parameter real itune_1 = -2.5e-3;               // A/V
    parameter real itune_2 = 0;                     // A/V^2
    parameter real itune_3 = 0;                     // A/V^3
    parameter real itune_mid = 1.6e-3 from (0:inf); // A
    parameter real period_0 = 1.6e-19 from (0:inf); // s^2
    parameter real period_1 = 1.5e-18;              // s^2/A^0.5
    parameter real period_2 = 0;                    // s^2/A
    parameter real period_3 = 0;                    // s^2/A^1.5

    // AMPLITUDE
    parameter real swing_0 = 0.25 from (0:inf);     // V, open-circuit peak differential
    parameter real swing_1 = 0;                     // V/A
    parameter real swing_2 = 0;                     // V/A^2
    parameter real swing_3 = 0;                     // V/A^3
    parameter real t_start = 2e-9 from (0:inf);     // s, enable to 90% of the swing

    // OUTPUT, ONE SIDE
    parameter real r_out = 150 from (0:inf);        // ohm, series equivalent at the carrier
    parameter real c_out = 5e-12 from (0:inf);      // F

    // MODES
    // ready rises t_ready after pd falls or the supply comes up, as the
    // RC timer of the IP with its Schmitt trigger at ready_share of vdd
    parameter real t_ready = 6e-6 from (0:inf);     // s
    parameter real ready_share = 0.8 from (0:1);

    // SUPPLY AND INPUTS
    parameter real idd_on = 13e-3 from [0:inf);     // A, running
    parameter real idd_off = 7e-3 from [0:inf);     // A, standby
    parameter real idd_pd = 1e-7 from [0:inf);      // A, power-down
    parameter real r_ibias = 1e4 from (0:inf);      // ohm, the reference diode at 100 uA
    parameter real c_tune = 2e-12 from [0:inf);     // F

    // The phase node integrates frequency in cycles, scaled so that its
    // current stays small beside the circuit's.
    localparam real phase_scale = 1e-12;            // A per Hz
    localparam real en_width = 0.02;                // V, smooth enable threshold
    localparam real freq_floor = 1e6;               // Hz, keeps the step bound finite
    localparam real freq_ceiling = 1e11;            // Hz, keeps 1/f^2 positive
    localparam real itune_floor = 1e-9;             // A, keeps the slope finite
    localparam real points_per_cycle = 20;
    localparam real clear_ratio = 1e4;              // the timer empties this much faster than it fills
    localparam real idle_share = 1e-3;              // lets the step grow while the oscillation is off

    real vt, vc, u, itune, root_step, period, freq, gain, swing, enabled, drive;
    real supply, down, ready, running;

    analog function real cubic;
        input x, c0, c1, c2, c3;
        real x, c0, c1, c2, c3;
        cubic = c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    analog function real cubic_slope;
        input x, c1, c2, c3;
        real x, c1, c2, c3;
        cubic_slope = c1 + x * (2 * c2 + 3 * x * c3);
    endfunction

    analog begin
        // TUNING CURVE
        // Past the characterised range the frequency goes on along its end slope.
        vt = V(vtune, vss);
        vc = min(max(vt, vtune_min), vtune_max);
        u = vc - vtune_mid;
        itune = max(cubic(u, itune_0, itune_1, itune_2, itune_3), 0);
        root_step = sqrt(itune) - sqrt(itune_mid);
        period = cubic(root_step, period_0, period_1, period_2, period_3);
        freq = 1 / sqrt(max(period, 1 / (freq_ceiling * freq_ceiling)));
        gain = -0.5 * pow(freq, 3) * cubic_slope(root_step, period_1, period_2, period_3)
               / (2 * sqrt(max(itune, itune_floor))) * cubic_slope(u, itune_1, itune_2, itune_3);
        freq = max(freq + gain * (vt - vc), freq_floor);

        // PHASE
        // The operating point has no time, so a unit conductance holds the
        // phase there and only there.
        I(phase) <+ phase_scale * (ddt(V(phase)) - freq);
        if ($abstime <= 0)
            I(phase) <+ V(phase);

        // MODES
        // The wake timer fills toward vdd through t_ready's time constant while pd
        // is low and empties at once when it rises.
        supply = V(vdd, vss);
        down = 0.5 * (1 + tanh((V(pd, vss) - 0.5 * supply) / en_width));
        I(wake_timer) <+ t_ready / ln(1 / (1 - ready_share)) * ddt(V(wake_timer))
                    + (V(wake_timer) - supply * (1 - down)) * (1 + clear_ratio * down);
        ready = 0.5 * (1 + tanh((V(wake_timer) - ready_share * supply) / en_width));
        enabled = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / en_width));
        running = enabled * ready * (1 - down);
        $bound_step(1 / (points_per_cycle * freq * max(running, idle_share)));

        // AMPLITUDE
        // A first-order envelope reaches 90% of the swing t_start after the
        // oscillation is let run.
        I(envelope) <+ t_start / ln(10) * ddt(V(envelope)) + V(envelope) - running;
        swing = max(cubic(itune - itune_mid, swing_0, swing_1, swing_2, swing_3), 0);

        // OUTPUT
        // Each side is a Norton source behind r_out and the coupling capacitor.
        drive = 0.5 * swing * V(envelope) * sin(`M_TWO_PI * V(phase)) / r_out;
        I(vss, midp) <+ drive;
        I(vss, midn) <+ -drive;
        I(midp, vss) <+ V(midp, vss) / r_out;
        I(midn, vss) <+ V(midn, vss) / r_out;
        I(midp, outp) <+ c_out * ddt(V(midp, outp));
        I(midn, outn) <+ c_out * ddt(V(midn, outn));

        // SUPPLY AND INPUTS
        I(vdd, vss) <+ (idd_off + (idd_on - idd_off) * running) * (1 - down) + idd_pd * down;
        I(ibias, vss) <+ V(ibias, vss) / r_ibias;
        I(vtune, vss) <+ c_tune * ddt(V(vtune, vss));
    end
endmodule
