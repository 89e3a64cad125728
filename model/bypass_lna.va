// Bypass LNA behavioural model
`include "disciplines.vams"
`include "constants.vams"

// Element between two nodes whose value follows the mode
`define element(a, b, g_gain, c_gain, g_bypass, c_bypass) \
    I(a, b) <+ (gain * g_gain + bypass_mode * g_bypass) * V(a, b); \
    I(a, b) <+ ddt((gain * c_gain + bypass_mode * c_bypass) * V(a, b));

// The same with the conductance's thermal noise
`define lossy_element(a, b, g_gain, c_gain, g_bypass, c_bypass) \
    `element(a, b, g_gain, c_gain, g_bypass, c_bypass) \
    I(a, b) <+ white_noise(4 * `P_K * $temperature * max(gain * g_gain + bypass_mode * g_bypass, 0.0));

// hv NMOS terminal pair: a part that conducts at DC, a lossy capacitance as series R and C, and a
// loss that the pair shows only at RF, held off DC by c_block
`define mos_element(a, b, mid, series, g_gain, c_gain, g_bypass, c_bypass, ga_gain, ga_bypass, rs_gain, cs_gain, rs_bypass, cs_bypass) \
    `lossy_element(a, b, g_gain, c_gain, g_bypass, c_bypass) \
    I(a, mid) <+ ddt(c_block * V(a, mid)); \
    I(mid, b) <+ (gain * ga_gain + bypass_mode * ga_bypass + g_floor) * V(mid, b); \
    I(mid, b) <+ white_noise(4 * `P_K * $temperature * max(gain * ga_gain + bypass_mode * ga_bypass, 0.0)); \
    I(a, series) <+ V(a, series) / (gain * rs_gain + bypass_mode * rs_bypass); \
    I(a, series) <+ white_noise(4 * `P_K * $temperature / (gain * rs_gain + bypass_mode * rs_bypass)); \
    I(series, b) <+ ddt((gain * cs_gain + bypass_mode * cs_bypass) * V(series, b));

// Thermal noise of a conductance
`define thermal(a, b, g, name) \
    I(a, b) <+ white_noise(4 * `P_K * $temperature * max(g, 0.0), name);

// Coil as series L and R, with the R's noise
`define coil(a, mid, b, l, r, name) \
    V(a, mid) <+ ddt(l * I(a, mid)); \
    I(mid, b) <+ V(mid, b) / r; \
    `thermal(mid, b, 1 / r, name)

// Resistor with its noise
`define resistor(a, b, r, name) \
    I(a, b) <+ V(a, b) / r; \
    `thermal(a, b, 1 / r, name)

// Capacitor. Keep the value inside ddt, because c * ddt(V) compiles and then carries no current.
`define capacitor(a, b, c) \
    I(a, b) <+ ddt(c * V(a, b));

module bypass_lna_model(rf_in, rf_out, bypass, iref, vdd, v12, vss);
    inout rf_in, rf_out, bypass, iref, vdd, v12, vss;
    electrical rf_in, rf_out, bypass, iref, vdd, v12, vss;

    // Nets named as in the schematics
    electrical base, vb, e1, emit, mid, coll, vcc_lna, cb2, fb_mid;
    electrical sw_drain, sw_gate, sw_source, sw_out, bias_mid;
    electrical lb_mid, le_mid, lo_mid, ls_mid, lin_mid, lout_mid;
    electrical q1_bi, q1_ei, q1_x, q2_bi, q2_ei, q2_x;
    electrical m_sw_ds, m_sw_dg, m_sw_gs, m_sw_d0, m_sw_g0, m_sw_s0, m_cb, m_cc, m_clamp;
    electrical m_sw_ds_rc, m_sw_dg_rc, m_sw_gs_rc, m_sw_d0_rc, m_sw_g0_rc, m_sw_s0_rc, m_cb_rc, m_cc_rc, m_clamp_rc;

    // DC block of the capacitive losses, a short at 10 GHz
    parameter real c_block = 100p;

    // Floor of the conductance behind c_block, so that the node between has a DC path
    parameter real g_floor = 1p;

    // Mode decoder, chosen and not fitted: the driver's inverters switch near half of vdd
    parameter real mode_level = 0.5;
    parameter real mode_width = 0.05;

    // Coils
    parameter real l_b = 1n, r_lb = 1;
    parameter real l_e = 0.2n, r_le = 1;
    parameter real l_o = 0.6n, r_lo = 1;
    parameter real l_s = 0.7n, r_ls = 1;
    parameter real l_in = 1n, r_lin = 1;
    parameter real l_out = 1n, r_lout = 1;

    // Cascode passives
    parameter real c_in = 0.2p, c_out = 0.3p, c_f = 0.6p, r_f = 2k;
    parameter real r_e1 = 12, c_e = 10p, r_o = 550, r_bleed = 10k;
    parameter real r_b2t = 2k, r_b2b = 10k, c_b2 = 5p, c_b2b = 1p;
    parameter real c_vcc = 20p, c_vb = 10p, r_vb = 1k;
    parameter real r_header = 5;

    // Off header, chosen and not fitted, so that vcc_lna falls away in bypass
    parameter real r_header_off = 1M;

    // Switch passives
    parameter real c_s1 = 2.4p, c_s2 = 2.4p, r_g = 20k;
    parameter real r_bias_d = 10k, r_bias_s = 10k;
    parameter real r_div_top = 100k, r_div_bot = 100k, c_mid = 5p;

    // Q1, the eight common-emitter units as one
    parameter real q1_gm = 0.3, q1_gpi = 1m, q1_cpi = 0.2p, q1_cmu = 40f;
    parameter real q1_go = 1m, q1_rb = 5, q1_re = 0.5, q1_ccs = 40f;
    parameter real q1_tau = 0.2p, q1_ilim = 10m, q1_ib = 20u, q1_ic = 8m;
    parameter real q1_cpi_off = 0.1p, q1_cmu_off = 30f, q1_ccs_off = 40f;

    // Q2, the eight common-base units as one
    parameter real q2_gm = 0.3, q2_gpi = 1m, q2_cpi = 0.2p, q2_cmu = 40f;
    parameter real q2_go = 1m, q2_rb = 5, q2_re = 0.5, q2_ccs = 40f;
    parameter real q2_tau = 0.2p, q2_ilim = 10m, q2_ib = 20u, q2_ic = 8m;
    parameter real q2_cpi_off = 0.1p, q2_cmu_off = 30f, q2_ccs_off = 40f;

    // M_SW between its drain (d), gate (g), source (s) and vss (0)
    parameter real m_sw_ds_g_gain = 0, m_sw_ds_c_gain = 0, m_sw_ds_g_bypass = 0.04, m_sw_ds_c_bypass = 0;
    parameter real m_sw_dg_g_gain = 0, m_sw_dg_c_gain = 0, m_sw_dg_g_bypass = 0, m_sw_dg_c_bypass = 0;
    parameter real m_sw_gs_g_gain = 0, m_sw_gs_c_gain = 0, m_sw_gs_g_bypass = 0, m_sw_gs_c_bypass = 0;
    parameter real m_sw_d0_g_gain = 0, m_sw_d0_c_gain = 0, m_sw_d0_g_bypass = 0, m_sw_d0_c_bypass = 0;
    parameter real m_sw_g0_g_gain = 0, m_sw_g0_c_gain = 0, m_sw_g0_g_bypass = 0, m_sw_g0_c_bypass = 0;
    parameter real m_sw_s0_g_gain = 0, m_sw_s0_c_gain = 0, m_sw_s0_g_bypass = 0, m_sw_s0_c_bypass = 0;

    // M_SW channel in triode, i = k ((vg - vth - vs)^2 - (vg - vth - vd)^2), with its overdrive
    // rounded over m_sw_soft, which is chosen and not fitted
    parameter real m_sw_k = 0.01, m_sw_vth = 0.7, m_sw_soft = 0.05;

    // Losses of the same pairs, which carry no DC
    parameter real m_sw_ds_ga_gain = 0, m_sw_ds_ga_bypass = 0, m_sw_ds_rs_gain = 1, m_sw_ds_cs_gain = 0, m_sw_ds_rs_bypass = 1, m_sw_ds_cs_bypass = 0;
    parameter real m_sw_dg_ga_gain = 0, m_sw_dg_ga_bypass = 0, m_sw_dg_rs_gain = 1, m_sw_dg_cs_gain = 0, m_sw_dg_rs_bypass = 1, m_sw_dg_cs_bypass = 0;
    parameter real m_sw_gs_ga_gain = 0, m_sw_gs_ga_bypass = 0, m_sw_gs_rs_gain = 1, m_sw_gs_cs_gain = 0, m_sw_gs_rs_bypass = 1, m_sw_gs_cs_bypass = 0;
    parameter real m_sw_d0_ga_gain = 0, m_sw_d0_ga_bypass = 0, m_sw_d0_rs_gain = 1, m_sw_d0_cs_gain = 0, m_sw_d0_rs_bypass = 1, m_sw_d0_cs_bypass = 0;
    parameter real m_sw_g0_ga_gain = 0, m_sw_g0_ga_bypass = 0, m_sw_g0_rs_gain = 1, m_sw_g0_cs_gain = 0, m_sw_g0_rs_bypass = 1, m_sw_g0_cs_bypass = 0;
    parameter real m_sw_s0_ga_gain = 0, m_sw_s0_ga_bypass = 0, m_sw_s0_rs_gain = 1, m_sw_s0_cs_gain = 0, m_sw_s0_rs_bypass = 1, m_sw_s0_cs_bypass = 0;

    // Drain and source junctions of M_SW to the substrate
    parameter real m_sw_js = 1f, m_sw_jn = 1;

    // Clamps, each from its drain to vss
    parameter real m_cb_g_gain = 0, m_cb_c_gain = 0, m_cb_g_bypass = 0.01, m_cb_c_bypass = 0;
    parameter real m_cc_g_gain = 0, m_cc_c_gain = 0, m_cc_g_bypass = 0.01, m_cc_c_bypass = 0;
    parameter real m_clamp_g_gain = 0.01, m_clamp_c_gain = 0, m_clamp_g_bypass = 0, m_clamp_c_bypass = 0;

    // Losses of the clamps, which carry no DC
    parameter real m_cb_ga_gain = 0, m_cb_ga_bypass = 0, m_cb_rs_gain = 1, m_cb_cs_gain = 0, m_cb_rs_bypass = 1, m_cb_cs_bypass = 0;
    parameter real m_cc_ga_gain = 0, m_cc_ga_bypass = 0, m_cc_rs_gain = 1, m_cc_cs_gain = 0, m_cc_rs_bypass = 1, m_cc_cs_bypass = 0;
    parameter real m_clamp_ga_gain = 0, m_clamp_ga_bypass = 0, m_clamp_rs_gain = 1, m_clamp_cs_gain = 0, m_clamp_rs_bypass = 1, m_clamp_cs_bypass = 0;

    // Wiring capacitance to ground
    parameter real cw_rf_in = 0, cw_rf_out = 0, cw_base = 0, cw_vb = 0, cw_e1 = 0, cw_emit = 0;
    parameter real cw_mid = 0, cw_coll = 0, cw_vcc_lna = 0, cw_cb2 = 0, cw_fb_mid = 0;
    parameter real cw_sw_drain = 0, cw_sw_gate = 0, cw_sw_source = 0, cw_sw_out = 0, cw_bias_mid = 0;

    // Wiring capacitance between nets
    parameter real cw_e1_emit = 0, cw_sw_drain_sw_source = 0, cw_cb2_vcc_lna = 0;
    parameter real cw_sw_gate_sw_source = 0, cw_cb2_mid = 0, cw_rf_in_sw_drain = 0;
    parameter real cw_sw_out_sw_source = 0, cw_sw_drain_sw_gate = 0, cw_rf_in_bias_mid = 0;
    parameter real cw_base_e1 = 0, cw_cb2_rf_out = 0, cw_e1_mid = 0, cw_coll_mid = 0;
    parameter real cw_coll_rf_out = 0, cw_base_fb_mid = 0, cw_base_rf_in = 0, cw_base_vb = 0;
    parameter real cw_rf_out_vcc_lna = 0, cw_rf_in_fb_mid = 0, cw_cb2_coll = 0, cw_base_mid = 0;

    // Supply and reference currents
    parameter real i_vdd_gain = 8m, i_vdd_bypass = 0;
    parameter real g_iref_gain = 0.25m, g_iref_bypass = 1n;

    real bypass_mode, gain, overdrive_d, overdrive_s;

    analog begin
        // Mode from the pin, smooth so that the solver sees no step
        bypass_mode = 0.5 * (1 + tanh((V(bypass, vss) - mode_level * V(vdd, vss)) / (2 * mode_width)));
        gain = 1 - bypass_mode;

        // Input match and bias feed
        `capacitor(rf_in, base, c_in)
        `coil(base, lb_mid, vb, l_b, r_lb, "l_b")
        `capacitor(vb, vss, c_vb)
        `resistor(vb, vss, r_vb, "r_vb")
        `capacitor(base, fb_mid, c_f)
        `resistor(fb_mid, coll, r_f, "r_f")

        // Q1
        `resistor(base, q1_bi, q1_rb, "q1_rb")
        `element(q1_bi, q1_ei, q1_gpi, q1_cpi, 0, q1_cpi_off)
        `element(q1_bi, mid, 0, q1_cmu, 0, q1_cmu_off)
        `element(mid, vss, 0, q1_ccs, 0, q1_ccs_off)
        I(q1_x) <+ V(q1_x) - V(q1_bi, q1_ei);
        I(q1_x) <+ ddt(q1_tau * V(q1_x));
        I(mid, q1_ei) <+ gain * q1_ilim * tanh(q1_gm * V(q1_x) / q1_ilim);
        I(mid, q1_ei) <+ gain * q1_go * V(mid, q1_ei);
        I(q1_bi, q1_ei) <+ white_noise(2 * `P_Q * gain * q1_ib, "q1_ib");
        I(mid, q1_ei) <+ white_noise(2 * `P_Q * gain * q1_ic, "q1_ic");
        `resistor(q1_ei, e1, q1_re, "q1_re")

        // Emitter degeneration
        `resistor(e1, emit, r_e1, "r_e1")
        `capacitor(e1, emit, c_e)
        `coil(emit, le_mid, vss, l_e, r_le, "l_e")
        `resistor(mid, vss, r_bleed, "r_bleed")

        // Q2 and its base divider
        `resistor(vcc_lna, cb2, r_b2t, "r_b2t")
        `resistor(cb2, vss, r_b2b, "r_b2b")
        `capacitor(cb2, vcc_lna, c_b2)
        `capacitor(cb2, vss, c_b2b)
        `resistor(cb2, q2_bi, q2_rb, "q2_rb")
        `element(q2_bi, q2_ei, q2_gpi, q2_cpi, 0, q2_cpi_off)
        `element(q2_bi, coll, 0, q2_cmu, 0, q2_cmu_off)
        `element(coll, vss, 0, q2_ccs, 0, q2_ccs_off)
        I(q2_x) <+ V(q2_x) - V(q2_bi, q2_ei);
        I(q2_x) <+ ddt(q2_tau * V(q2_x));
        I(coll, q2_ei) <+ gain * q2_ilim * tanh(q2_gm * V(q2_x) / q2_ilim);
        I(coll, q2_ei) <+ gain * q2_go * V(coll, q2_ei);
        I(q2_bi, q2_ei) <+ white_noise(2 * `P_Q * gain * q2_ib, "q2_ib");
        I(coll, q2_ei) <+ white_noise(2 * `P_Q * gain * q2_ic, "q2_ic");
        `resistor(q2_ei, mid, q2_re, "q2_re")

        // Output load and match
        `resistor(coll, vcc_lna, r_o, "r_o")
        `coil(coll, lo_mid, vcc_lna, l_o, r_lo, "l_o")
        `capacitor(coll, rf_out, c_out)
        `capacitor(vcc_lna, vss, c_vcc)

        // Supply header, on in gain mode only
        I(vdd, vcc_lna) <+ V(vdd, vcc_lna) * (gain / r_header + bypass_mode / r_header_off);

        // Clamps
        `mos_element(base, vss, m_cb, m_cb_rc, m_cb_g_gain, m_cb_c_gain, m_cb_g_bypass, m_cb_c_bypass, m_cb_ga_gain, m_cb_ga_bypass, m_cb_rs_gain, m_cb_cs_gain, m_cb_rs_bypass, m_cb_cs_bypass)
        `mos_element(coll, vss, m_cc, m_cc_rc, m_cc_g_gain, m_cc_c_gain, m_cc_g_bypass, m_cc_c_bypass, m_cc_ga_gain, m_cc_ga_bypass, m_cc_rs_gain, m_cc_cs_gain, m_cc_rs_bypass, m_cc_cs_bypass)

        // Bypass switch between its DC blocks
        `capacitor(rf_in, sw_drain, c_s1)
        `capacitor(sw_source, sw_out, c_s2)
        `mos_element(sw_drain, sw_source, m_sw_ds, m_sw_ds_rc, m_sw_ds_g_gain, m_sw_ds_c_gain, m_sw_ds_g_bypass, m_sw_ds_c_bypass, m_sw_ds_ga_gain, m_sw_ds_ga_bypass, m_sw_ds_rs_gain, m_sw_ds_cs_gain, m_sw_ds_rs_bypass, m_sw_ds_cs_bypass)
        `mos_element(sw_drain, sw_gate, m_sw_dg, m_sw_dg_rc, m_sw_dg_g_gain, m_sw_dg_c_gain, m_sw_dg_g_bypass, m_sw_dg_c_bypass, m_sw_dg_ga_gain, m_sw_dg_ga_bypass, m_sw_dg_rs_gain, m_sw_dg_cs_gain, m_sw_dg_rs_bypass, m_sw_dg_cs_bypass)
        `mos_element(sw_gate, sw_source, m_sw_gs, m_sw_gs_rc, m_sw_gs_g_gain, m_sw_gs_c_gain, m_sw_gs_g_bypass, m_sw_gs_c_bypass, m_sw_gs_ga_gain, m_sw_gs_ga_bypass, m_sw_gs_rs_gain, m_sw_gs_cs_gain, m_sw_gs_rs_bypass, m_sw_gs_cs_bypass)
        `mos_element(sw_drain, vss, m_sw_d0, m_sw_d0_rc, m_sw_d0_g_gain, m_sw_d0_c_gain, m_sw_d0_g_bypass, m_sw_d0_c_bypass, m_sw_d0_ga_gain, m_sw_d0_ga_bypass, m_sw_d0_rs_gain, m_sw_d0_cs_gain, m_sw_d0_rs_bypass, m_sw_d0_cs_bypass)
        `mos_element(sw_gate, vss, m_sw_g0, m_sw_g0_rc, m_sw_g0_g_gain, m_sw_g0_c_gain, m_sw_g0_g_bypass, m_sw_g0_c_bypass, m_sw_g0_ga_gain, m_sw_g0_ga_bypass, m_sw_g0_rs_gain, m_sw_g0_cs_gain, m_sw_g0_rs_bypass, m_sw_g0_cs_bypass)
        `mos_element(sw_source, vss, m_sw_s0, m_sw_s0_rc, m_sw_s0_g_gain, m_sw_s0_c_gain, m_sw_s0_g_bypass, m_sw_s0_c_bypass, m_sw_s0_ga_gain, m_sw_s0_ga_bypass, m_sw_s0_rs_gain, m_sw_s0_cs_gain, m_sw_s0_rs_bypass, m_sw_s0_cs_bypass)

        // Channel, whose overdrive falls as the drain and source rise towards the gate
        overdrive_d = m_sw_soft * ln(1 + limexp((V(sw_gate, vss) - m_sw_vth - V(sw_drain, vss)) / m_sw_soft));
        overdrive_s = m_sw_soft * ln(1 + limexp((V(sw_gate, vss) - m_sw_vth - V(sw_source, vss)) / m_sw_soft));
        I(sw_drain, sw_source) <+ m_sw_k * (overdrive_s * overdrive_s - overdrive_d * overdrive_d);
        I(sw_drain, sw_source) <+ white_noise(4 * `P_K * $temperature * m_sw_k * (overdrive_s + overdrive_d), "m_sw");

        // Junctions that clip a large negative swing of the switch nodes
        I(vss, sw_drain) <+ m_sw_js * (limexp(V(vss, sw_drain) / (m_sw_jn * $vt)) - 1);
        I(vss, sw_source) <+ m_sw_js * (limexp(V(vss, sw_source) / (m_sw_jn * $vt)) - 1);

        // Switch gate fed from gain_en_b, which is vdd in bypass, and its clamp
        I(sw_gate, vss) <+ (V(sw_gate, vss) - bypass_mode * V(vdd, vss)) / r_g;
        `thermal(sw_gate, vss, 1 / r_g, "r_g")
        `mos_element(sw_gate, vss, m_clamp, m_clamp_rc, m_clamp_g_gain, m_clamp_c_gain, m_clamp_g_bypass, m_clamp_c_bypass, m_clamp_ga_gain, m_clamp_ga_bypass, m_clamp_rs_gain, m_clamp_cs_gain, m_clamp_rs_bypass, m_clamp_cs_bypass)

        // Switch bias at half of v12
        `resistor(sw_drain, bias_mid, r_bias_d, "r_bias_d")
        `resistor(sw_source, bias_mid, r_bias_s, "r_bias_s")
        `resistor(v12, bias_mid, r_div_top, "r_div_top")
        `resistor(bias_mid, vss, r_div_bot, "r_div_bot")
        `capacitor(bias_mid, vss, c_mid)

        // Series coil to the output
        `coil(sw_out, ls_mid, rf_out, l_s, r_ls, "l_s")

        // Shunt coils at the ports
        `coil(rf_in, lin_mid, vss, l_in, r_lin, "l_in")
        `coil(rf_out, lout_mid, vss, l_out, r_lout, "l_out")

        // Wiring capacitance to ground
        `capacitor(rf_in, vss, cw_rf_in)
        `capacitor(rf_out, vss, cw_rf_out)
        `capacitor(base, vss, cw_base)
        `capacitor(vb, vss, cw_vb)
        `capacitor(e1, vss, cw_e1)
        `capacitor(emit, vss, cw_emit)
        `capacitor(mid, vss, cw_mid)
        `capacitor(coll, vss, cw_coll)
        `capacitor(vcc_lna, vss, cw_vcc_lna)
        `capacitor(cb2, vss, cw_cb2)
        `capacitor(fb_mid, vss, cw_fb_mid)
        `capacitor(sw_drain, vss, cw_sw_drain)
        `capacitor(sw_gate, vss, cw_sw_gate)
        `capacitor(sw_source, vss, cw_sw_source)
        `capacitor(sw_out, vss, cw_sw_out)
        `capacitor(bias_mid, vss, cw_bias_mid)

        // Wiring capacitance between nets
        `capacitor(e1, emit, cw_e1_emit)
        `capacitor(sw_drain, sw_source, cw_sw_drain_sw_source)
        `capacitor(cb2, vcc_lna, cw_cb2_vcc_lna)
        `capacitor(sw_gate, sw_source, cw_sw_gate_sw_source)
        `capacitor(cb2, mid, cw_cb2_mid)
        `capacitor(rf_in, sw_drain, cw_rf_in_sw_drain)
        `capacitor(sw_out, sw_source, cw_sw_out_sw_source)
        `capacitor(sw_drain, sw_gate, cw_sw_drain_sw_gate)
        `capacitor(rf_in, bias_mid, cw_rf_in_bias_mid)
        `capacitor(base, e1, cw_base_e1)
        `capacitor(cb2, rf_out, cw_cb2_rf_out)
        `capacitor(e1, mid, cw_e1_mid)
        `capacitor(coll, mid, cw_coll_mid)
        `capacitor(coll, rf_out, cw_coll_rf_out)
        `capacitor(base, fb_mid, cw_base_fb_mid)
        `capacitor(base, rf_in, cw_base_rf_in)
        `capacitor(base, vb, cw_base_vb)
        `capacitor(rf_out, vcc_lna, cw_rf_out_vcc_lna)
        `capacitor(rf_in, fb_mid, cw_rf_in_fb_mid)
        `capacitor(cb2, coll, cw_cb2_coll)
        `capacitor(base, mid, cw_base_mid)

        // Supply and reference currents
        I(vdd, vss) <+ gain * i_vdd_gain + bypass_mode * i_vdd_bypass;
        I(iref, vss) <+ (gain * g_iref_gain + bypass_mode * g_iref_bypass) * V(iref, vss);
    end
endmodule
