// Behavioural model of the SituTune biquad in both modes, in differential quantities.
`include "disciplines.vams"
`include "constants.vams"

module situtune_biquad(vin, hp, bp, lp, d, osc, c0, c1, c2, c3, c4, c5, c6, cal, kick);
    inout vin, hp, bp, lp, d, osc, c0, c1, c2, c3, c4, c5, c6, cal, kick;
    electrical vin, hp, bp, lp, d, osc, c0, c1, c2, c3, c4, c5, c6, cal, kick;

    // TUNING
    parameter real n0 = 14;                   // DAC units below code 0
    parameter real half = 0.5;                // half-unit cell, on in filter mode
    parameter real g_unit = 2.5e-6 from (0:inf); // input device gm per DAC unit in weak inversion
    parameter real n_spec = 60 from (0:inf);     // DAC units at the pair's specific current
    parameter real rs = 2e3 from [0:inf);        // half the degeneration resistor

    // INTEGRATORS
    parameter real c_bp = 1.1e-12 from (0:inf);  // bp node, each side
    parameter real c_lp = 1.1e-12 from (0:inf);
    parameter real g_bp = 2e-6 from [0:inf);     // differential output conductance on bp
    parameter real g_lp = 2e-6 from [0:inf);

    // SUMMING FOLLOWER
    parameter real k_in = 1.0;
    parameter real k_lp = 1.0;
    parameter real k_bp = 2.0;
    parameter real k_d = 1.0;
    parameter real tau_f = 0.5e-9 from [0:inf);  // the follower's lag as one pole

    // SHADOW
    parameter real a_filter = 1.0;
    parameter real a_cal = 2.4;
    parameter real tau_d = 0.25e-9 from [0:inf);
    parameter real v_lim = 0.05 from (0:inf);   // pair's limit, d = A v_lim tanh(bp / v_lim)

    // CALIBRATION MODE
    // The transistors oscillate further under the bandpass f0 than these terms give, from
    // the large signal, so the bench fits k_osc, which scales both integrators in calibration.
    parameter real k_osc = 1.0 from (0:inf);
    parameter real i_kick = 0.2e-6;             // kick current into bp while kick is high

    // LIMITER AND LOGIC LEVELS
    // A stopped loop leaves hp at zero, where a zero threshold would put osc at the logic's
    // own threshold and toggle it on numerical noise, so the default sits at the limiter's
    // systematic offset (-1.5 mV at tt, model bench).
    parameter real v_th = -1.5e-3;              // hp threshold of the limiter
    parameter real v_soft = 2e-3 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);

    real code, mode, pulse, tail, g1, gm, a;

    analog function real level;
        input v, supply;
        real v, supply;
        level = 0.5 * (1 + tanh((v - supply / 2) / 0.02));
    endfunction

    analog begin
        // CODE AND MODE
        code = level(V(c0), vdd) + 2 * level(V(c1), vdd) + 4 * level(V(c2), vdd)
            + 8 * level(V(c3), vdd) + 16 * level(V(c4), vdd) + 32 * level(V(c5), vdd)
            + 64 * level(V(c6), vdd);
        mode = level(V(cal), vdd);
        pulse = level(V(kick), vdd);

        // INTEGRATOR GM
        // The input device from weak to strong inversion, then degenerated
        tail = n0 + code + half * (1 - mode);
        g1 = g_unit * tail * 2 / (1 + sqrt(1 + 4 * tail / n_spec));
        gm = g1 / (1 + g1 * rs) * (1 + (k_osc - 1) * mode);

        // INTEGRATORS
        I(bp) <+ c_bp * ddt(V(bp)) + g_bp * V(bp) - gm * V(hp) - i_kick * pulse;
        I(lp) <+ c_lp * ddt(V(lp)) + g_lp * V(lp) - gm * V(bp);

        // SUMMING FOLLOWER
        // The input pair is switched to vcm in calibration mode.
        I(hp) <+ tau_f * ddt(V(hp)) + V(hp)
            - (k_in * (1 - mode) * V(vin) - k_lp * V(lp) - k_bp * V(bp) + k_d * V(d));

        // SHADOW
        a = a_filter + (a_cal - a_filter) * mode;
        I(d) <+ tau_d * ddt(V(d)) + V(d) - a * v_lim * tanh(V(bp) / v_lim);

        // LIMITER
        // Held low in filter mode.
        V(osc) <+ vdd * mode * 0.5 * (1 + tanh((V(hp) - v_th) / v_soft));
    end
endmodule
