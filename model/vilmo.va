// ---------------------------------------------------------------------------
// vilmo.va   behavioural model of the VILMO regulator
// ---------------------------------------------------------------------------
// Compiled by OpenVAF, which handles continuous time only. Every switch, timer
// and threshold is therefore a state node with a first-order lag and a tanh.

`include "constants.vams"
`include "disciplines.vams"

module vilmo_va(VIN, VSS, EN, VREF, IBIAS, VOUT);
    inout VIN, VSS, EN, VREF, IBIAS, VOUT;
    electrical VIN, VSS, EN, VREF, IBIAS, VOUT;

    // pass gate, inner plate of Cc, and state nodes (1 V = on, 1 V = 1 uA)
    electrical pg, cz, nbias;
    electrical lock, eni, enb, clock, boost, up, sink;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------
    // enable, lockout and discharge
    parameter real v_lock_on   = 1.686   from (0:inf);
    parameter real v_lock_hys  = 0.010   from [0:inf);
    parameter real t_enb       = 300e-9  from (0:inf);
    parameter real g_clamp     = 1e-3    from (0:inf);
    parameter real r_dis       = 1.5e3   from (0:inf);
    parameter real g_hold      = 2e-4    from (0:inf);

    // bias and wake window
    parameter real v_nbias     = 0.6     from (0:inf);
    parameter real c_nbias     = 2e-12   from (0:inf);
    parameter real n_bias      = 1.3     from (0:inf);
    parameter real i_bias_nom  = 1e-6    from (0:inf);
    parameter real t_window    = 10e-6   from (0:inf);
    parameter real i_rest      = 20e-6   from [0:inf);

    // error amplifier
    parameter real i_tail      = 2.5e-6  from (0:inf);
    parameter real i_window    = 2.5e-6  from [0:inf);
    parameter real v_lin       = 0.07    from (0:inf);
    parameter real i_mod       = 5e-6    from (0:inf);
    parameter real r_out       = 50e6    from (0:inf);
    parameter real v_dm        = 0.6     from (0:inf);
    parameter real c_ea        = 0.2e-12 from [0:inf);
    parameter real v_top       = 0.15    from (0:inf);
    parameter real v_bottom    = 0.35    from (0:inf);

    // boosts and overshoot detector
    parameter real i_fine      = 10e-6   from [0:inf);
    parameter real e_fine      = 0.010;
    parameter real w_fine      = 0.004   from (0:inf);
    parameter real i_coarse    = 35e-6   from [0:inf);
    parameter real e_coarse_lo = 0.040;
    parameter real e_coarse_hi = 0.100;
    parameter real i_up        = 20e-6   from [0:inf);
    parameter real e_up_lo     = 0.010;
    parameter real e_up_hi     = 0.060;
    parameter real i_sink      = 0.9e-3  from [0:inf);
    parameter real e_sink_lo   = 0.012;
    parameter real e_sink_hi   = 0.080;
    parameter real t_boost     = 50e-9   from (0:inf);
    parameter real t_detect    = 50e-9   from (0:inf);
    parameter real v_corner    = 0.003   from (0:inf);

    // pass stage
    parameter real i_spec      = 2e-3    from (0:inf);
    parameter real v_th        = 0.55;
    parameter real n_p         = 1.4     from (0:inf);
    parameter real lambda      = 0.3     from [0:inf);
    parameter real v_sat       = 0.1     from (0:inf);
    parameter real replica     = 250     from (0:inf);
    parameter real c_pg        = 5e-12   from [0:inf);
    parameter real c_cc        = 40.5e-12 from (0:inf);
    parameter real k_rz        = 1.6     from (0:inf);
    parameter real g_plate_off = 50e-6   from [0:inf);
    parameter real v_mz_on     = 0.5     from [0:inf);
    parameter real beta_bypass = 0.02    from [0:inf);
    parameter real v_bypass    = 0.65    from [0:inf);

    // divider
    parameter real ratio       = 1.0/1.4 from (0:1);
    parameter real r_div       = 280e3   from (0:inf);

    // fast lag of the logic states
    parameter real t_logic     = 5e-9    from (0:inf);

    real vin, vout, en_pin, enp, vid, threshold;
    real b, window, i_total, v_eff, i_pair, low_side, high_side, sinking;
    real vsg, vsd, x, soft, i_pass, gm_pass, g_plate;
    real ut;

    // -----------------------------------------------------------------------
    // Smooth functions
    // -----------------------------------------------------------------------
    analog function real softplus;
        input y;
        real y;
        begin
            if (y > 40.0)
                softplus = y;
            else
                softplus = ln(1.0 + exp(y));
        end
    endfunction

    analog function real step;
        input y, e, w;
        real y, e, w;
        begin
            step = 0.5 * (1.0 + tanh((y - e) / w));
        end
    endfunction

    analog function real ramp;
        input y, lo, hi, s_lo, s_hi;
        real y, lo, hi, s_lo, s_hi;
        begin
            ramp = (s_lo * softplus((y - lo) / s_lo) - s_hi * softplus((y - hi) / s_hi)) / (hi - lo);
        end
    endfunction

    analog begin
        ut   = $vt;
        vin  = V(VIN, VSS);
        vout = V(VOUT, VSS);

        // -------------------------------------------------------------------
        // Enable and lockout
        // -------------------------------------------------------------------
        // The threshold drops by the hysteresis once released, so the lockout
        // holds its state between the two levels.
        en_pin    = V(EN, VSS) / (0.5 * (vin + sqrt(vin * vin + 0.01)) + 0.1);
        enp       = step(en_pin, 0.5, 0.05);
        threshold = v_lock_on - v_lock_hys * V(lock, VSS);
        I(lock, VSS) <+ V(lock, VSS) - step(vin, threshold, 0.002) + ddt(50e-9 * V(lock, VSS));
        I(eni, VSS)  <+ V(eni, VSS) - enp * V(lock, VSS) + ddt(t_logic * V(eni, VSS));

        // ENB rises slowly behind ENI and falls fast, so the clamp leads the discharge.
        I(enb, VSS)  <+ (V(enb, VSS) - (1.0 - V(eni, VSS)))
                        / (1.0 + (t_enb / ln(2.0) / t_logic - 1.0) * (1.0 - V(eni, VSS)))
                        + ddt(t_logic * V(enb, VSS));

        // -------------------------------------------------------------------
        // Bias and wake window
        // -------------------------------------------------------------------
        // The bias input follows the EN pin, as the lockout needs bias to release.
        // NBIAS comes up as the input current charges the mirror gates, and every
        // current of the amplifier follows the diode's current.
        I(IBIAS, nbias) <+ 1e-4 * enp * V(IBIAS, nbias) + 1e-12 * V(IBIAS, nbias);
        I(nbias, VSS)   <+ c_nbias * ddt(V(nbias, VSS))
                           + i_bias_nom * limexp((V(nbias, VSS) - v_nbias) / (n_bias * ut))
                           + 1e-4 * (1.0 - enp) * V(nbias, VSS);
        b = limexp((V(nbias, VSS) - v_nbias) / (n_bias * ut));

        // clock ramps towards 1.5 and crosses 1 at t_window, reset while disabled
        I(clock, VSS) <+ V(eni, VSS) * (V(clock, VSS) - 1.5) * ln(3.0) / t_window
                         + (1.0 - V(eni, VSS)) * V(clock, VSS) / 20e-9
                         + ddt(V(clock, VSS));
        window = V(eni, VSS) * (1.0 - step(V(clock, VSS), 1.0, 0.05));

        // -------------------------------------------------------------------
        // Error amplifier
        // -------------------------------------------------------------------
        vid = V(VREF, VSS) - ratio * vout;

        // boost, pull-up and sink decisions with their lag
        I(boost, VSS) <+ V(boost, VSS) - 1e6 * (i_fine * step(vid, e_fine, w_fine)
                                               + i_coarse * ramp(vid, e_coarse_lo, e_coarse_hi, 0.1 * (e_coarse_hi - e_coarse_lo),
                                                                        0.1 * (e_coarse_hi - e_coarse_lo)))
                         + ddt(t_boost * V(boost, VSS));
        I(up, VSS)    <+ V(up, VSS) - ramp(-vid, e_up_lo, e_up_hi, v_corner, 0.2 * (e_up_hi - e_up_lo)) + ddt(t_detect * V(up, VSS));
        I(sink, VSS)  <+ V(sink, VSS) - ramp(-vid, e_sink_lo, e_sink_hi, v_corner, 0.2 * (e_sink_hi - e_sink_lo)) + ddt(t_detect * V(sink, VSS));

        // pair with its tail, linear range widening with current
        i_total = b * (i_tail + i_window * window + 1e-6 * V(boost, VSS));
        v_eff   = v_lin * sqrt(1.0 + i_total / i_mod);
        i_pair  = i_total * tanh(vid / v_eff);

        // output range: the pair cannot sink below v_bottom nor the mirror source above VIN - v_top
        low_side  = step(V(pg, VSS), v_bottom, 0.03);
        high_side = step(V(VIN, pg), v_top, 0.03);
        sinking   = step(vid, 0.0, 0.1 * v_lin);
        I(pg, VSS) <+ i_pair * sinking * low_side;
        I(VIN, pg) <+ -i_pair * (1.0 - sinking) * high_side;
        I(VIN, pg) <+ b * i_up * V(up, VSS) * high_side;
        I(pg, VSS) <+ b * (V(pg, VSS) - (vin - v_dm)) / r_out;
        I(pg, VSS) <+ c_ea * ddt(V(pg, VSS));

        // supply current of the tail and of the other branches
        I(VIN, VSS) <+ i_total + b * i_rest;
        I(VOUT, VSS) <+ b * i_sink * V(sink, VSS);

        // -------------------------------------------------------------------
        // Pass stage
        // -------------------------------------------------------------------
        vsg     = V(VIN, pg);
        vsd     = V(VIN, VOUT);
        x       = (vsg - v_th) / (2.0 * n_p * ut);
        soft    = softplus(x);
        i_pass  = i_spec * soft * soft * (1.0 + lambda * abs(vsd)) * tanh(vsd / v_sat);
        gm_pass = i_spec * 2.0 * soft / (1.0 + exp(-x)) / (2.0 * n_p * ut)
                  * (1.0 + lambda * abs(vsd)) * abs(tanh(vsd / v_sat));
        I(VIN, VOUT) <+ i_pass;
        I(VIN, VSS)  <+ abs(i_pass) / replica;
        I(VIN, pg)   <+ c_pg * ddt(V(VIN, pg));

        // Miller capacitor and nulling resistance
        // Rz tracks 1/gm_p once VOUT can bias Mz, and rests on the floor current of
        // its diode while the pass device is off. Below that the wake bypass ties the plate.
        I(pg, cz) <+ c_cc * ddt(V(pg, cz));
        g_plate = (gm_pass / k_rz + g_plate_off) * step(vout, v_mz_on, 0.05)
                  + beta_bypass * 0.03 * softplus((vsd - v_bypass) / 0.03)
                  + 1e-9;
        I(cz, VOUT) <+ g_plate * V(cz, VOUT);
        I(cz, VSS)  <+ g_hold * V(enb, VSS) * V(cz, VSS);

        // -------------------------------------------------------------------
        // Divider, clamp and discharge
        // -------------------------------------------------------------------
        I(VOUT, VSS) <+ vout / r_div;
        I(VIN, pg)   <+ (1.0 - V(eni, VSS)) * g_clamp * vsg;
        I(VOUT, VSS) <+ V(enb, VSS) * vout / r_dis;
        // leak on every internal node, for a defined first Newton step
        I(pg, VSS)    <+ 1e-9 * V(pg, VSS);
        I(cz, VSS)    <+ 1e-9 * V(cz, VSS);
        I(nbias, VSS) <+ 1e-9 * V(nbias, VSS);
        I(enb, VSS)   <+ 1e-9 * V(enb, VSS);
        I(eni, VSS)   <+ 1e-9 * V(eni, VSS);
        I(lock, VSS)  <+ 1e-9 * V(lock, VSS);
    end
endmodule
