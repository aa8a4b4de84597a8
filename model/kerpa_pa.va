// -----------------------------------------------------------------------------
// kerpa_pa.va -- behavioural model of the kerpa amplifier macro
// -----------------------------------------------------------------------------
`include "disciplines.vams"

module kerpa_pa(rfin, rfout, en, rel, vbf, vdd, vpa, vss);
    inout rfin, rfout, en, rel, vbf, vdd, vpa, vss;
    electrical rfin, rfout, en, rel, vbf, vdd, vpa, vss;
    electrical mean_square, fast, fast_out, slow, dip, held, opened, kick, block;

    // input
    parameter real rin       = 330     from (0:inf);  // input resistance at RFIN, quiescent bias (ohm)
    parameter real cin       = 0.35e-12 from [0:inf); // input capacitance at RFIN (F)

    // envelope
    parameter real tau_env   = 3e-9    from (0:inf);  // low-pass of V(rfin)^2 that gives the drive amplitude (s)
    parameter real a_floor   = 1e-6    from (0:inf);  // amplitude floor that keeps the square root smooth (V)

    // bias charge from enable
    parameter real v_edge    = 0.05    from (0:inf);  // width of the smooth logic steps on en and rel (V)
    parameter real tau_fast  = 20e-9   from (0:inf);  // each of the two lags of the fast charge, Rf bypassed (s)
    parameter real tau_slow  = 200e-9  from (0:inf);  // slow tail of the VBF charge, the replica's settling (s)
    parameter real w_fast    = 0.9     from [0:2];    // share of the fast term in the VBF charge, above 1 for an overshoot
    parameter real vbf_final = 0.52    from (0:inf);  // settled VBF, equal to the replica's VB (V)

    // bias step at RF start, droop under drive and kick at the release
    parameter real step_gain = 0.02    from (-inf:inf); // VBF drop per volt of drive amplitude when RF starts, below 0 for a rise (V/V)
    parameter real tau_dip   = 2e-9    from (0:inf);  // fall of VBF after a drive change, the charge Cc draws (s)
    parameter real tau_step  = 30e-9   from (0:inf);  // recovery of VBF after a drive change, through Rf and Rg (s)
    parameter real droop     = 0.0     from (-inf:inf); // settled VBF drop per volt of drive amplitude (V/V)
    parameter real rel_kick  = 0.0     from (-inf:inf); // VBF kick of the clamp release, before its decay (V)
    parameter real tau_kick  = 50e-9   from (0:inf);  // decay of the release kick (s)

    // output stage
    parameter real v_on      = 0.38    from [0:inf);  // VBF at which the idle current extrapolates to zero (V)
    parameter real q_soft    = 0.02    from (0:inf);  // rounding of the bias factor at zero
    parameter real iq0       = 4e-3    from [0:inf);  // idle stage current at vbf_final (A)
    parameter real tau_rel   = 20e-9   from (0:inf);  // rise of the stage current after the clamp release (s)
    parameter real g0        = 0.1     from (0:inf);  // small-signal fundamental transconductance, RFIN to stage (A/V)
    parameter real i1_sat    = 0.03    from (0:inf);  // saturated fundamental stage current (A)
    parameter real p_rapp    = 1.0     from (0:inf);  // Rapp smoothness of the compression
    parameter real k2        = 0.0     from [0:inf);  // second-harmonic stage current over the fundamental, small drive
    parameter real k2_fall   = 0.0     from (-inf:inf); // fall of that ratio with drive amplitude (1/V)
    parameter real dc1       = 0.6     from (-inf:inf); // stage DC current per ampere of fundamental
    parameter real dc2       = 0.0     from (-inf:inf); // stage DC current per ampere squared of fundamental (1/A)
    parameter real gout      = 0.7e-3  from [0:inf);  // output conductance of the stack at f0 (S)
    parameter real cout      = 0.37e-12 from [0:inf); // output capacitance of the stack at f0 (F)
    parameter real c_block   = 10e-12  from (0:inf);  // series capacitor that keeps gout off at DC (F)

    // supply rails
    parameter real idd0      = 3e-3    from [0:inf);  // VDD current at rest: driver, bias and power-down network (A)
    parameter real idd1      = 0.0     from (-inf:inf); // VDD current per volt of drive amplitude (A/V)
    parameter real idd2      = 0.0     from (-inf:inf); // VDD current per volt squared of drive amplitude (A/V^2)
    parameter real ipa0      = 0.14e-3 from [0:inf);  // VPA current of the cascode-gate regulator (A)

    real drive, amplitude, bias_on, charge, vbf_level, x, bias, released;
    real gain, fundamental, ratio, sine, square, stage;

    analog begin
        // input
        I(rfin, vss) <+ V(rfin, vss) / rin + cin * ddt(V(rfin, vss));

        // envelope
        drive = V(rfin, vss);
        I(mean_square) <+ V(mean_square) - drive * drive;
        I(mean_square) <+ tau_env * ddt(V(mean_square));
        amplitude = sqrt(2.0 * max(V(mean_square), 0.0) + a_floor * a_floor);

        // bias charge from enable
        bias_on = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / v_edge));
        I(fast) <+ V(fast) - bias_on;
        I(fast) <+ tau_fast * ddt(V(fast));
        I(fast_out) <+ V(fast_out) - V(fast);
        I(fast_out) <+ tau_fast * ddt(V(fast_out));
        I(slow) <+ V(slow) - bias_on;
        I(slow) <+ tau_slow * ddt(V(slow));
        charge = w_fast * V(fast_out) + (1.0 - w_fast) * V(slow);

        // clamp release
        I(opened) <+ V(opened) - 0.5 * (1.0 + tanh((V(rel, vss) - 0.5 * V(vdd, vss)) / v_edge));
        I(opened) <+ tau_rel * ddt(V(opened));
        released = V(opened);
        I(kick) <+ V(kick) - released;
        I(kick) <+ tau_kick * ddt(V(kick));

        // VBF: charge, RF step, droop and release kick
        I(dip) <+ V(dip) - amplitude;
        I(dip) <+ tau_dip * ddt(V(dip));
        I(held) <+ V(held) - amplitude;
        I(held) <+ tau_step * ddt(V(held));
        vbf_level = vbf_final * charge - step_gain * (V(dip) - V(held)) - droop * V(held)
                  + rel_kick * (released - V(kick));
        V(vbf, vss) <+ vbf_level;

        // bias factor, rounded at zero
        x = (vbf_level - v_on) / (vbf_final - v_on);
        bias = 0.5 * (x + sqrt(x * x + q_soft * q_soft));

        // compressing fundamental, Rapp form
        gain = g0 / pow(1.0 + pow(g0 * amplitude / i1_sat, 2.0 * p_rapp), 0.5 / p_rapp);
        fundamental = bias * gain * amplitude;

        // Carrier and its second harmonic as fractions of the envelope. Both
        // are clipped softly, because the envelope lags the drive for a few
        // tau_env when RF starts.
        ratio = drive / amplitude;
        sine = ratio / pow(1.0 + pow(0.25 * ratio * ratio, 8.0), 1.0 / 16.0);
        square = 2.0 * ratio * ratio;
        square = square / pow(1.0 + pow(square / 3.0, 8.0), 1.0 / 8.0);

        // stage current
        stage = iq0 * bias * bias + dc1 * fundamental + dc2 * fundamental * fundamental
              + fundamental * sine + k2 * exp(-k2_fall * amplitude) * fundamental * (square - 1.0);
        I(rfout, vss) <+ released * stage;
        I(rfout, block) <+ gout * V(rfout, block);
        I(block, vss) <+ c_block * ddt(V(block, vss));
        I(rfout, vss) <+ cout * ddt(V(rfout, vss));

        // supply rails
        I(vdd, vss) <+ charge * (idd0 + idd1 * amplitude + idd2 * amplitude * amplitude);
        I(vpa, vss) <+ charge * ipa0;
    end
endmodule
