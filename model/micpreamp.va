// MEMS microphone front end, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module micpreamp_model(vm, outp, outn, cmp, preset, az, inj, strobe, c4, c3, c2, c1, c0, dvdd, vss,
        cal_done);
    inout vm, outp, outn, cmp, preset, az, inj, strobe, c4, c3, c2, c1, c0, dvdd, vss, cal_done;
    electrical vm, outp, outn, cmp, preset, az, inj, strobe, c4, c3, c2, c1, c0, dvdd, vss, cal_done;

    // Sensor and bootstrapped follower
    electrical vmi, mm, mm_charge, sub, guard, inj_bot;
    // Dummy path
    electrical mm_d, sf_d;
    // PGA
    electrical sub_pga, sfd_pga, vgp, vgn, vod, outp_i, outn_i;
    // Comparator
    electrical stored, sample, decision, cmp_i;
    // Noise of each group, one volt per ampere
    electrical noise_fe, noise_pr, noise_pga, noise_other;
    // Settle mode control
    electrical settle;

    // Conditions of the bench
    parameter real avdd = 3.3 from (0:inf);
    (*type="instance"*) parameter real cpar = 1.0 from (0:inf);
    (*type="instance"*) parameter real gain_scale = 1.0 from (0:inf);

    // Bench sensor
    parameter real c_m = 1e-12 from (0:inf);
    parameter real c_sensor = 2e-12 from (0:inf);
    parameter real c_pad = 0.1e-12 from [0:inf);

    // Follower core
    parameter real a_follower = 0.99843 from (0:1.2);
    parameter real cp_in = 2.6513e-13 from [0:inf);
    parameter real c_guard_core = 1.9429e-14 from [0:inf);
    parameter real cp_slope = -1.0256e-15 from (-inf:inf);
    parameter real sub_shift = 0.5889 from (-inf:inf);
    parameter real a_dummy = 0.99843 from (0:1.2);
    parameter real c_dummy = 10.4e-12 from (0:inf);
    parameter real sfd_shift = 0.55865 from (-inf:inf);
    parameter real r_mm = 3.0442e+13 from (0:inf);
    parameter real r_mm_dummy = 3.0442e+13 from (0:inf);
    parameter real r_guard = 3.0442e+13 from (0:inf);
    parameter real r_preset = 1e5 from (0:inf);

    // Injector and ladder taps, as fractions of avdd
    parameter real c_inj = 7.6108e-14 from (0:inf);
    parameter real inj_gain = 1.0209 from (0:inf);
    parameter real vb_frac = 0.32 from (0:1);
    parameter real vcm_frac = 0.5 from (0:1);
    parameter real inj_lo_frac = 0.05 from (0:1);
    parameter real inj_hi_frac = 0.45 from (0:1);
    parameter real vth_frac = 0.304 from (0:1);

    // PGA
    parameter real c_in = 8.0052e-12 from (0:inf);
    parameter real c_unit = 1.5677e-14 from (0:inf);
    parameter real fixed_units = 18 from (0:inf);
    parameter real c_f_extra = -8.2932e-17 from (-inf:inf);
    parameter real c_vg = 2e-12 from [0:inf);
    parameter real a0 = 6183.6 from (1:inf);
    parameter real gbw = 2.3281e+07 from (0:inf);
    parameter real comp3 = 0;
    parameter real comp5 = 6.4498e-07;
    parameter real knee_gain = 0.0034255 from [0:inf);
    parameter real knee_v = 1.88 from (0:inf);
    parameter real knee_width = 0.01 from (0:inf);
    parameter real r_feedback = 1.3738e+13 from (0:inf);
    parameter real v_feedback = 0.33296 from (0:inf);
    parameter real ota_offset = 0 from (-inf:inf);
    parameter real r_az = 2e3 from (0:inf);
    parameter real r_out = 100 from (0:inf);

    // Comparator
    parameter real cmp_offset = 0 from (-inf:inf);
    parameter real cmp_smooth = 2e-3 from (0:inf);
    parameter real cmp_clear = 0.1 from (0:inf);
    parameter real tau_track = 10e-9 from (0:inf);

    // Settle mode, a conductance that fades as t1/(t + t1) from the rising edge of cal_done and
    // switches off at settle_end of its start
    parameter real settle_t1 = 25e-3 from (0:inf);
    parameter real settle_g_pga = 3e-10 from [0:inf);
    parameter real settle_pga_skew = 0 from (-2:2);
    parameter real settle_g_mm = 3.6e-10 from [0:inf);
    parameter real settle_end = 0.09 from [0:1);
    // Linear range of each element, I = g Vs tanh(V / Vs)
    parameter real settle_vs_pga = 0.4 from (0:inf);
    parameter real settle_vs_mm = 0.05 from (0:inf);
    parameter real settle_end_width = 1e-4 from (0:inf);
    parameter real settle_kick = 1.0 from (0:inf);
    parameter real settle_slope = 0.05 from (0:inf);
    parameter real settle_c = 1e-9 from (0:inf);
    parameter real settle_r_clear = 100 from (0:inf);

    // Logic levels
    parameter real v_logic = 0.03 from (0:inf);
    parameter real v_release = 0.85 from (0:inf);
    parameter real v_release_width = 0.005 from (0:inf);

    // Noise referred to V_M, white in V^2/Hz, flicker in V^2 at 1 Hz falling as 1/f^exponent
    parameter real white_fe = 6.675e-16 from [0:inf);
    parameter real flicker_fe = 1.8842e-11 from [0:inf);
    parameter real white_pr = 3.8755e-21 from [0:inf);
    parameter real flicker_pr = 6.1177e-11 from [0:inf);
    parameter real white_pga = 2.7896e-16 from [0:inf);
    parameter real flicker_pga = 3.791e-12 from [0:inf);
    parameter real white_other = 1.6186e-18 from [0:inf);
    parameter real flicker_other = 4.2388e-11 from [0:inf);
    parameter real exponent_fe = 1.15 from (0:3);
    parameter real exponent_pr = 2 from (0:3);
    parameter real exponent_pga = 1.15 from (0:3);
    parameter real exponent_other = 2 from (0:3);

    real level, released;
    real s_preset, s_az, s_inj, s_strobe, b4, b3, b2, b1, b0;
    real vb, vcm, v_th, v_inj_lo, dv_inj;
    real c_guard, cp1, cp2;
    real cf_fixed, cf_on, cf_off, q_gp, q_gn, plate_p, plate_n;
    real vd_out, vin_cmp, hold_leak;
    real swing, magnitude, knee_arg, knee;
    real s_done, fade, fade_arg, running, g_settle_p, g_settle_n;

    analog begin
        // Read the logic inputs
        // The up-shifters hold preset and az high and the other lines low until dvdd passes its
        // release level, so the model does the same.
        level = 0.5 * V(dvdd, vss);
        released = 0.5 * (1 + tanh((V(dvdd, vss) - v_release) / v_release_width));
        s_preset = 1 - released * 0.5 * (1 - tanh((V(preset, vss) - level) / v_logic));
        s_az = 1 - released * 0.5 * (1 - tanh((V(az, vss) - level) / v_logic));
        s_inj = released * 0.5 * (1 + tanh((V(inj, vss) - level) / v_logic));
        s_strobe = released * 0.5 * (1 + tanh((V(strobe, vss) - level) / v_logic));
        b4 = released * 0.5 * (1 + tanh((V(c4, vss) - level) / v_logic));
        b3 = released * 0.5 * (1 + tanh((V(c3, vss) - level) / v_logic));
        b2 = released * 0.5 * (1 + tanh((V(c2, vss) - level) / v_logic));
        b1 = released * 0.5 * (1 + tanh((V(c1, vss) - level) / v_logic));
        b0 = released * 0.5 * (1 + tanh((V(c0, vss) - level) / v_logic));
        s_done = released * 0.5 * (1 + tanh((V(cal_done, vss) - level) / v_logic));

        // Ladder taps
        vb = vb_frac * avdd;
        vcm = vcm_frac * avdd;
        v_th = vth_frac * avdd;
        v_inj_lo = inj_lo_frac * avdd;
        dv_inj = (inj_hi_frac - inj_lo_frac) * avdd;

        // Copy V_M with the input-referred noise of each group
        // Each group is referred to V_M at the fitting code with cpar at 1, so the noise does not
        // follow cpar, gain_scale or the code.
        V(vmi, vss) <+ V(vm, vss) + V(noise_fe, vss) + V(noise_pr, vss) + V(noise_pga, vss)
            + V(noise_other, vss);
        I(noise_fe, vss) <+ V(noise_fe, vss);
        I(noise_fe, vss) <+ white_noise(white_fe, "fe_core");
        I(noise_fe, vss) <+ flicker_noise(flicker_fe, exponent_fe, "fe_core_flicker");
        I(noise_pr, vss) <+ V(noise_pr, vss);
        I(noise_pr, vss) <+ white_noise(white_pr, "pseudo_r");
        I(noise_pr, vss) <+ flicker_noise(flicker_pr, exponent_pr, "pseudo_r_flicker");
        I(noise_pga, vss) <+ V(noise_pga, vss);
        I(noise_pga, vss) <+ white_noise(white_pga, "pga");
        I(noise_pga, vss) <+ flicker_noise(flicker_pga, exponent_pga, "pga_flicker");
        I(noise_other, vss) <+ V(noise_other, vss);
        I(noise_other, vss) <+ white_noise(white_other, "other");
        I(noise_other, vss) <+ flicker_noise(flicker_other, exponent_other, "other_flicker");

        // Sensor capacitances and pad
        c_guard = c_sensor * cpar;
        cp1 = c_sensor * cpar;
        cp2 = c_sensor * cpar;
        I(vmi, mm) <+ c_m * ddt(V(vmi, mm));
        I(guard, mm) <+ c_guard * ddt(V(guard, mm));
        I(mm, sub) <+ cp2 * ddt(V(mm, sub));
        I(guard, sub) <+ cp1 * ddt(V(guard, sub));
        I(mm, vss) <+ c_pad * ddt(V(mm, vss));

        // Sensing node: core capacitance, pseudo-resistor and preset switch
        // The junctions and the gate make the core capacitance rise by cp_slope per volt above vb_in.
        // The charge is carried on its own node, in volts per pF, because ngspice integrates the
        // ddt of a nonlinear charge of an OSDI model with an error of first order in the step,
        // which moved mm by 0.35 mV a second under a 10 Pa tone at a 20 us step.
        I(mm_charge, vss) <+ V(mm_charge, vss) - 1e12 * ((cp_in - c_inj) * V(mm, vss)
            + 0.5 * cp_slope * (V(mm, vss) - vb) * (V(mm, vss) - vb));
        I(mm, vss) <+ 1e-12 * ddt(V(mm_charge, vss));
        I(mm, vss) <+ (V(mm, vss) - vb) / r_mm;
        I(mm, vss) <+ s_preset * (V(mm, vss) - vb) / r_preset;

        // Settle mode control
        // The rising cal_done kicks the control node up by settle_kick through settle_c, and a
        // discharge that grows exponentially with the node's level brings it down, so the
        // conductance exp((V - settle_kick)/settle_slope) fades as t1/(t + t1). Preset clears the
        // node, so a calibration during the mode finds the feedback at its normal resistance. The
        // falling cal_done of a reset kicks the node below zero, where the mode is off.
        I(settle, vss) <+ ddt(settle_c * (V(settle, vss) - settle_kick * s_done));
        fade_arg = (V(settle, vss) - settle_kick) / settle_slope;
        if (fade_arg > 40)
            fade_arg = 40;
        fade = exp(fade_arg);
        I(settle, vss) <+ settle_c * settle_slope / settle_t1 * (fade - exp(-settle_kick / settle_slope));
        I(settle, vss) <+ s_preset * V(settle, vss) / settle_r_clear;
        I(settle, vss) <+ 1e-12 * V(settle, vss);

        // End of the mode
        // The elements switch off when the conductance has faded to settle_end of its start, as the
        // circuit's end detector opens their switches.
        if (settle_end > 0)
            running = 0.5 * (1 + tanh((V(settle, vss) - settle_kick - settle_slope * ln(settle_end))
                / settle_end_width));
        else
            running = 1;

        // Settle mode on both sensing nodes
        I(mm, vss) <+ settle_g_mm * running * fade * settle_vs_mm * tanh((V(mm, vss) - vb) / settle_vs_mm);
        I(mm_d, vss) <+ settle_g_mm * running * fade * settle_vs_mm * tanh((V(mm_d, vss) - vb) / settle_vs_mm);

        // Injector
        // inj_gain carries the side wall and the switch charge that the step adds to the area term.
        V(inj_bot, vss) <+ v_inj_lo + s_inj * dv_inj * inj_gain;
        I(inj_bot, mm) <+ c_inj * ddt(V(inj_bot, mm));

        // Bootstrapped follower and guard
        V(sub, vss) <+ sub_shift + a_follower * V(mm, vss);
        I(guard, vss) <+ c_guard_core * ddt(V(guard, vss));
        I(guard, sub) <+ V(guard, sub) / r_guard;
        I(guard, sub) <+ s_preset * V(guard, sub) / r_preset;

        // Dummy follower on its held node
        I(mm_d, vss) <+ c_dummy * ddt(V(mm_d, vss));
        I(mm_d, vss) <+ (V(mm_d, vss) - vb) / r_mm_dummy;
        I(mm_d, vss) <+ s_preset * (V(mm_d, vss) - vb) / r_preset;
        V(sf_d, vss) <+ sfd_shift + a_dummy * V(mm_d, vss);

        // Front-end gain scale ahead of the PGA
        V(sub_pga, vss) <+ V(sf_d, vss) + gain_scale * V(sub, sf_d);
        V(sfd_pga, vss) <+ V(sf_d, vss);

        // Feedback array against the code
        // A set bit puts its units between the virtual ground and the output, a clear bit between
        // the virtual ground and vcm. Every unit stays on the virtual ground either way.
        cf_fixed = fixed_units * c_unit + c_f_extra;
        cf_on = c_unit * (16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0);
        cf_off = c_unit * 31 - cf_on;
        plate_p = V(outn_i, vss);
        plate_n = V(outp_i, vss);

        // Charge on each virtual ground
        // vgp is the inverting input of outn, so its network returns from outn.
        q_gp = c_in * V(vgp, sub_pga) + (cf_fixed + cf_on) * (V(vgp, vss) - plate_p)
            + cf_off * (V(vgp, vss) - vcm) + c_vg * (V(vgp, vss) - vcm);
        q_gn = c_in * V(vgn, sfd_pga) + (cf_fixed + cf_on) * (V(vgn, vss) - plate_n)
            + cf_off * (V(vgn, vss) - vcm) + c_vg * (V(vgn, vss) - vcm);
        I(vgp, vss) <+ ddt(q_gp);
        I(vgn, vss) <+ ddt(q_gn);

        // Feedback pseudo-resistors and autozero switches
        I(vgp, outn_i) <+ v_feedback / r_feedback * sinh(V(vgp, outn_i) / v_feedback);
        I(vgn, outp_i) <+ v_feedback / r_feedback * sinh(V(vgn, outp_i) / v_feedback);
        I(vgp, outn_i) <+ s_az * V(vgp, outn_i) / r_az;
        I(vgn, outp_i) <+ s_az * V(vgn, outp_i) / r_az;

        // Settle mode across each feedback network
        g_settle_p = settle_g_pga * (1 + 0.5 * settle_pga_skew) * running * fade;
        g_settle_n = settle_g_pga * (1 - 0.5 * settle_pga_skew) * running * fade;
        // Each element conducts at its bias current beyond its linear range, so a large swing slows
        // the clearing of an offset.
        I(vgp, outn_i) <+ g_settle_p * settle_vs_pga * tanh(V(vgp, outn_i) / settle_vs_pga);
        I(vgn, outp_i) <+ g_settle_n * settle_vs_pga * tanh(V(vgn, outp_i) / settle_vs_pga);

        // OTA, differential output state
        // The input error is a rising odd function of the output, so the compression terms lower
        // the gain at large swing. Past knee_v the CMFB pairs saturate and the error rises by
        // knee_gain more per volt. The capacitance term sets the unity-gain frequency.
        swing = V(vod, vss);
        magnitude = sqrt(swing * swing + 1e-6);
        knee_arg = (magnitude - knee_v) / knee_width;
        if (knee_arg > 40)
            knee = knee_arg;
        else
            knee = ln(1 + exp(knee_arg));
        I(vod, vss) <+ swing / a0 + comp3 * pow(swing, 3) + comp5 * pow(swing, 5)
            + knee_gain * knee_width * knee * swing / magnitude + ota_offset - V(vgp, vgn);
        I(vod, vss) <+ ddt(V(vod, vss)) / (2 * `M_PI * gbw);

        // Outputs about vcm, common mode held by the CMFB
        V(outp_i, vss) <+ vcm + 0.5 * V(vod, vss);
        V(outn_i, vss) <+ vcm - 0.5 * V(vod, vss);
        I(outp_i, outp) <+ V(outp_i, outp) / r_out;
        I(outn_i, outn) <+ V(outn_i, outn) / r_out;

        // Comparator
        // The input capacitors store the output during autozero, and the threshold taps swap
        // when it opens. The input is sampled while strobe is low and held from its rising edge,
        // where the StrongARM latch decides. The decision copies the sample while strobe is high
        // and holds after it. Autozero clears it low, like the SR latch.
        vd_out = V(outp, outn);
        vin_cmp = vd_out - V(stored, vss) - v_th - cmp_offset;
        hold_leak = 1e-9;
        I(stored, vss) <+ tau_track * ddt(V(stored, vss));
        I(stored, vss) <+ (s_az + hold_leak) * (V(stored, vss) - vd_out);
        I(sample, vss) <+ tau_track * ddt(V(sample, vss));
        I(sample, vss) <+ (1 - s_strobe + hold_leak) * (V(sample, vss) - vin_cmp);
        I(decision, vss) <+ tau_track * ddt(V(decision, vss));
        I(decision, vss) <+ s_strobe * (V(decision, vss) - V(sample, vss));
        I(decision, vss) <+ s_az * (V(decision, vss) + cmp_clear);
        I(decision, vss) <+ hold_leak * V(decision, vss);
        V(cmp_i, vss) <+ V(dvdd, vss) * 0.5 * (1 + tanh(V(decision, vss) / cmp_smooth));
        I(cmp_i, cmp) <+ V(cmp_i, cmp) / r_out;
    end
endmodule
