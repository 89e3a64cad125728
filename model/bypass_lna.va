// Bypass LNA behavioural model
`include "disciplines.vams"
`include "constants.vams"

// Element between two nodes at its off value while on is 0 and its on value while on is 1
`define switched(a, b, on, g_off, c_off, g_on, c_on) \
    I(a, b) <+ ((1 - on) * g_off + on * g_on) * V(a, b); \
    I(a, b) <+ ddt(((1 - on) * c_off + on * c_on) * V(a, b));

// Cascode element whose value follows the mode
`define element(a, b, g_gain, c_gain, g_bypass, c_bypass) \
    `switched(a, b, bypass_mode, g_gain, c_gain, g_bypass, c_bypass)

// hv NMOS terminal pair: a part that conducts at DC, a lossy capacitance as series R and C, and a
// loss that the pair shows only at RF, held off DC by c_block
`define mos_pair(a, b, mid, series, on, g_off, c_off, g_on, c_on, ga_off, ga_on, rs_off, cs_off, rs_on, cs_on) \
    `switched(a, b, on, g_off, c_off, g_on, c_on) \
    I(a, b) <+ white_noise(4 * `P_K * $temperature * max((1 - on) * g_off + on * g_on, 0.0)); \
    I(a, mid) <+ ddt(c_block * V(a, mid)); \
    I(mid, b) <+ ((1 - on) * ga_off + on * ga_on + g_floor) * V(mid, b); \
    I(mid, b) <+ white_noise(4 * `P_K * $temperature * max((1 - on) * ga_off + on * ga_on, 0.0)); \
    I(a, series) <+ V(a, series) / ((1 - on) * rs_off + on * rs_on); \
    I(a, series) <+ white_noise(4 * `P_K * $temperature / ((1 - on) * rs_off + on * rs_on)); \
    I(series, b) <+ ddt(((1 - on) * cs_off + on * cs_on) * V(series, b));

// Overdrive at one end of a channel, rounded over channel_soft
`define overdrive(g, x, vth) (channel_soft * ln(1 + limexp((V(g, vss) - vth - V(x, vss)) / channel_soft)))

// Channel in triode, i = k ((vg - vth - vs)^2 - (vg - vth - vd)^2), whose overdrive falls as the
// drain and source rise towards the gate. The inductance l between its source end x and the source
// stands for the negative drain-source capacitance that the device shows on, which a transient
// cannot take.
`define channel(d, g, s, x, k, vth, l, name) \
    I(d, x) <+ k * (`overdrive(g, x, vth) * `overdrive(g, x, vth) - `overdrive(g, d, vth) * `overdrive(g, d, vth)); \
    I(d, x) <+ white_noise(4 * `P_K * $temperature * k * (`overdrive(g, x, vth) + `overdrive(g, d, vth)), name); \
    V(x, s) <+ ddt(l * I(x, s));

// Junction to the substrate, which clips a large negative swing of its node
`define junction(x, js, jn) \
    I(vss, x) <+ js * (limexp(V(vss, x) / (jn * $vt)) - 1);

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

// Gate fed through a resistor from a driver output at level times vdd
`define gate_feed(g, level, r, name) \
    I(g, vss) <+ (V(g, vss) - level * V(vdd, vss)) / r; \
    `thermal(g, vss, 1 / r, name)

// Capacitor. Keep the value inside ddt, because c * ddt(V) compiles and then carries no current.
`define capacitor(a, b, c) \
    I(a, b) <+ ddt(c * V(a, b));

module bypass_lna_model(rf_in, rf_out, bypass, atten, iref, vdd, v12, vss);
    inout rf_in, rf_out, bypass, atten, iref, vdd, v12, vss;
    electrical rf_in, rf_out, bypass, atten, iref, vdd, v12, vss;

    // Nets named as in the schematics
    electrical base, vb, e1, emit, mid, coll, vcc_lna, cb2, fb_mid;
    electrical sw_drain, sw_gate, sw_b_gate, sw_source, sw_out, bias_mid, gain_en_b;
    electrical leg1_top, leg1_gate, leg1_bottom, leg2_top, leg2_gate, leg2_bottom;
    electrical lb_mid, le_mid, lo_mid, ls_mid, lin_mid, lout_mid;
    electrical q1_bi, q1_ei, q1_x, q2_bi, q2_ei, q2_x;

    // Inner nodes of the hv NMOS pairs
    electrical m_sw_a_ds, m_sw_a_dg, m_sw_a_gs, m_sw_a_d0, m_sw_a_g0, m_sw_a_s0;
    electrical m_sw_a_ds_rc, m_sw_a_dg_rc, m_sw_a_gs_rc, m_sw_a_d0_rc, m_sw_a_g0_rc, m_sw_a_s0_rc;
    electrical m_sw_b_ds, m_sw_b_dg, m_sw_b_gs, m_sw_b_d0, m_sw_b_g0, m_sw_b_s0;
    electrical m_sw_b_ds_rc, m_sw_b_dg_rc, m_sw_b_gs_rc, m_sw_b_d0_rc, m_sw_b_g0_rc, m_sw_b_s0_rc;
    electrical m_p1_ds, m_p1_dg, m_p1_gs, m_p1_d0, m_p1_g0, m_p1_s0;
    electrical m_p1_ds_rc, m_p1_dg_rc, m_p1_gs_rc, m_p1_d0_rc, m_p1_g0_rc, m_p1_s0_rc;
    electrical m_p2_ds, m_p2_dg, m_p2_gs, m_p2_d0, m_p2_g0, m_p2_s0;
    electrical m_p2_ds_rc, m_p2_dg_rc, m_p2_gs_rc, m_p2_d0_rc, m_p2_g0_rc, m_p2_s0_rc;
    electrical m_cb_ds, m_cb_dg, m_cb_gs, m_cc_ds, m_cc_dg, m_cc_gs, m_pd_ds, m_pd_dg, m_pd_gs;
    electrical m_cb_ds_rc, m_cb_dg_rc, m_cb_gs_rc, m_cc_ds_rc, m_cc_dg_rc, m_cc_gs_rc, m_pd_ds_rc, m_pd_dg_rc, m_pd_gs_rc;
    electrical m_clamp_ds, m_clamp_b_ds, m_clamp_ds_rc, m_clamp_b_ds_rc;

    // Source ends of the channels
    electrical m_sw_a_x, m_sw_b_x, m_p1_x, m_p2_x;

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
    parameter real c_s1 = 2.4p, c_s2 = 2.4p, r_g = 20k, r_g_b = 20k;
    parameter real r_bias_d = 10k, r_bias_s = 10k;
    parameter real r_div_top = 100k, r_div_bot = 100k, c_mid = 5p;

    // Attenuator legs' passives
    parameter real c_p1 = 2p, c_q1 = 2p, r_pb1 = 65k, r_qb1 = 65k, r_pg1 = 20k;
    parameter real c_p2 = 2p, c_q2 = 2p, r_pb2 = 65k, r_qb2 = 65k, r_pg2 = 20k;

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

    // M_SW_A and M_SW_B between drain (d), gate (g), source (s) and vss (0), off and on
    parameter real m_sw_a_ds_g_off = 0, m_sw_a_ds_c_off = 0, m_sw_a_ds_g_on = 0, m_sw_a_ds_c_on = 0;
    parameter real m_sw_a_dg_g_off = 0, m_sw_a_dg_c_off = 0, m_sw_a_dg_g_on = 0, m_sw_a_dg_c_on = 0;
    parameter real m_sw_a_gs_g_off = 0, m_sw_a_gs_c_off = 0, m_sw_a_gs_g_on = 0, m_sw_a_gs_c_on = 0;
    parameter real m_sw_a_d0_g_off = 0, m_sw_a_d0_c_off = 0, m_sw_a_d0_g_on = 0, m_sw_a_d0_c_on = 0;
    parameter real m_sw_a_g0_g_off = 0, m_sw_a_g0_c_off = 0, m_sw_a_g0_g_on = 0, m_sw_a_g0_c_on = 0;
    parameter real m_sw_a_s0_g_off = 0, m_sw_a_s0_c_off = 0, m_sw_a_s0_g_on = 0, m_sw_a_s0_c_on = 0;
    parameter real m_sw_b_ds_g_off = 0, m_sw_b_ds_c_off = 0, m_sw_b_ds_g_on = 0, m_sw_b_ds_c_on = 0;
    parameter real m_sw_b_dg_g_off = 0, m_sw_b_dg_c_off = 0, m_sw_b_dg_g_on = 0, m_sw_b_dg_c_on = 0;
    parameter real m_sw_b_gs_g_off = 0, m_sw_b_gs_c_off = 0, m_sw_b_gs_g_on = 0, m_sw_b_gs_c_on = 0;
    parameter real m_sw_b_d0_g_off = 0, m_sw_b_d0_c_off = 0, m_sw_b_d0_g_on = 0, m_sw_b_d0_c_on = 0;
    parameter real m_sw_b_g0_g_off = 0, m_sw_b_g0_c_off = 0, m_sw_b_g0_g_on = 0, m_sw_b_g0_c_on = 0;
    parameter real m_sw_b_s0_g_off = 0, m_sw_b_s0_c_off = 0, m_sw_b_s0_g_on = 0, m_sw_b_s0_c_on = 0;

    // Losses of the same pairs, which carry no DC
    parameter real m_sw_a_ds_ga_off = 0, m_sw_a_ds_ga_on = 0, m_sw_a_ds_rs_off = 1, m_sw_a_ds_cs_off = 0, m_sw_a_ds_rs_on = 1, m_sw_a_ds_cs_on = 0;
    parameter real m_sw_a_dg_ga_off = 0, m_sw_a_dg_ga_on = 0, m_sw_a_dg_rs_off = 1, m_sw_a_dg_cs_off = 0, m_sw_a_dg_rs_on = 1, m_sw_a_dg_cs_on = 0;
    parameter real m_sw_a_gs_ga_off = 0, m_sw_a_gs_ga_on = 0, m_sw_a_gs_rs_off = 1, m_sw_a_gs_cs_off = 0, m_sw_a_gs_rs_on = 1, m_sw_a_gs_cs_on = 0;
    parameter real m_sw_a_d0_ga_off = 0, m_sw_a_d0_ga_on = 0, m_sw_a_d0_rs_off = 1, m_sw_a_d0_cs_off = 0, m_sw_a_d0_rs_on = 1, m_sw_a_d0_cs_on = 0;
    parameter real m_sw_a_g0_ga_off = 0, m_sw_a_g0_ga_on = 0, m_sw_a_g0_rs_off = 1, m_sw_a_g0_cs_off = 0, m_sw_a_g0_rs_on = 1, m_sw_a_g0_cs_on = 0;
    parameter real m_sw_a_s0_ga_off = 0, m_sw_a_s0_ga_on = 0, m_sw_a_s0_rs_off = 1, m_sw_a_s0_cs_off = 0, m_sw_a_s0_rs_on = 1, m_sw_a_s0_cs_on = 0;
    parameter real m_sw_b_ds_ga_off = 0, m_sw_b_ds_ga_on = 0, m_sw_b_ds_rs_off = 1, m_sw_b_ds_cs_off = 0, m_sw_b_ds_rs_on = 1, m_sw_b_ds_cs_on = 0;
    parameter real m_sw_b_dg_ga_off = 0, m_sw_b_dg_ga_on = 0, m_sw_b_dg_rs_off = 1, m_sw_b_dg_cs_off = 0, m_sw_b_dg_rs_on = 1, m_sw_b_dg_cs_on = 0;
    parameter real m_sw_b_gs_ga_off = 0, m_sw_b_gs_ga_on = 0, m_sw_b_gs_rs_off = 1, m_sw_b_gs_cs_off = 0, m_sw_b_gs_rs_on = 1, m_sw_b_gs_cs_on = 0;
    parameter real m_sw_b_d0_ga_off = 0, m_sw_b_d0_ga_on = 0, m_sw_b_d0_rs_off = 1, m_sw_b_d0_cs_off = 0, m_sw_b_d0_rs_on = 1, m_sw_b_d0_cs_on = 0;
    parameter real m_sw_b_g0_ga_off = 0, m_sw_b_g0_ga_on = 0, m_sw_b_g0_rs_off = 1, m_sw_b_g0_cs_off = 0, m_sw_b_g0_rs_on = 1, m_sw_b_g0_cs_on = 0;
    parameter real m_sw_b_s0_ga_off = 0, m_sw_b_s0_ga_on = 0, m_sw_b_s0_rs_off = 1, m_sw_b_s0_cs_off = 0, m_sw_b_s0_rs_on = 1, m_sw_b_s0_cs_on = 0;

    // M_P1 and M_P2, off and on
    parameter real m_p1_ds_g_off = 0, m_p1_ds_c_off = 0, m_p1_ds_g_on = 0, m_p1_ds_c_on = 0;
    parameter real m_p1_dg_g_off = 0, m_p1_dg_c_off = 0, m_p1_dg_g_on = 0, m_p1_dg_c_on = 0;
    parameter real m_p1_gs_g_off = 0, m_p1_gs_c_off = 0, m_p1_gs_g_on = 0, m_p1_gs_c_on = 0;
    parameter real m_p1_d0_g_off = 0, m_p1_d0_c_off = 0, m_p1_d0_g_on = 0, m_p1_d0_c_on = 0;
    parameter real m_p1_g0_g_off = 0, m_p1_g0_c_off = 0, m_p1_g0_g_on = 0, m_p1_g0_c_on = 0;
    parameter real m_p1_s0_g_off = 0, m_p1_s0_c_off = 0, m_p1_s0_g_on = 0, m_p1_s0_c_on = 0;
    parameter real m_p2_ds_g_off = 0, m_p2_ds_c_off = 0, m_p2_ds_g_on = 0, m_p2_ds_c_on = 0;
    parameter real m_p2_dg_g_off = 0, m_p2_dg_c_off = 0, m_p2_dg_g_on = 0, m_p2_dg_c_on = 0;
    parameter real m_p2_gs_g_off = 0, m_p2_gs_c_off = 0, m_p2_gs_g_on = 0, m_p2_gs_c_on = 0;
    parameter real m_p2_d0_g_off = 0, m_p2_d0_c_off = 0, m_p2_d0_g_on = 0, m_p2_d0_c_on = 0;
    parameter real m_p2_g0_g_off = 0, m_p2_g0_c_off = 0, m_p2_g0_g_on = 0, m_p2_g0_c_on = 0;
    parameter real m_p2_s0_g_off = 0, m_p2_s0_c_off = 0, m_p2_s0_g_on = 0, m_p2_s0_c_on = 0;

    // Losses of the same pairs, which carry no DC
    parameter real m_p1_ds_ga_off = 0, m_p1_ds_ga_on = 0, m_p1_ds_rs_off = 1, m_p1_ds_cs_off = 0, m_p1_ds_rs_on = 1, m_p1_ds_cs_on = 0;
    parameter real m_p1_dg_ga_off = 0, m_p1_dg_ga_on = 0, m_p1_dg_rs_off = 1, m_p1_dg_cs_off = 0, m_p1_dg_rs_on = 1, m_p1_dg_cs_on = 0;
    parameter real m_p1_gs_ga_off = 0, m_p1_gs_ga_on = 0, m_p1_gs_rs_off = 1, m_p1_gs_cs_off = 0, m_p1_gs_rs_on = 1, m_p1_gs_cs_on = 0;
    parameter real m_p1_d0_ga_off = 0, m_p1_d0_ga_on = 0, m_p1_d0_rs_off = 1, m_p1_d0_cs_off = 0, m_p1_d0_rs_on = 1, m_p1_d0_cs_on = 0;
    parameter real m_p1_g0_ga_off = 0, m_p1_g0_ga_on = 0, m_p1_g0_rs_off = 1, m_p1_g0_cs_off = 0, m_p1_g0_rs_on = 1, m_p1_g0_cs_on = 0;
    parameter real m_p1_s0_ga_off = 0, m_p1_s0_ga_on = 0, m_p1_s0_rs_off = 1, m_p1_s0_cs_off = 0, m_p1_s0_rs_on = 1, m_p1_s0_cs_on = 0;
    parameter real m_p2_ds_ga_off = 0, m_p2_ds_ga_on = 0, m_p2_ds_rs_off = 1, m_p2_ds_cs_off = 0, m_p2_ds_rs_on = 1, m_p2_ds_cs_on = 0;
    parameter real m_p2_dg_ga_off = 0, m_p2_dg_ga_on = 0, m_p2_dg_rs_off = 1, m_p2_dg_cs_off = 0, m_p2_dg_rs_on = 1, m_p2_dg_cs_on = 0;
    parameter real m_p2_gs_ga_off = 0, m_p2_gs_ga_on = 0, m_p2_gs_rs_off = 1, m_p2_gs_cs_off = 0, m_p2_gs_rs_on = 1, m_p2_gs_cs_on = 0;
    parameter real m_p2_d0_ga_off = 0, m_p2_d0_ga_on = 0, m_p2_d0_rs_off = 1, m_p2_d0_cs_off = 0, m_p2_d0_rs_on = 1, m_p2_d0_cs_on = 0;
    parameter real m_p2_g0_ga_off = 0, m_p2_g0_ga_on = 0, m_p2_g0_rs_off = 1, m_p2_g0_cs_off = 0, m_p2_g0_rs_on = 1, m_p2_g0_cs_on = 0;
    parameter real m_p2_s0_ga_off = 0, m_p2_s0_ga_on = 0, m_p2_s0_rs_off = 1, m_p2_s0_cs_off = 0, m_p2_s0_rs_on = 1, m_p2_s0_cs_on = 0;

    // Channels of M_SW_A, M_SW_B, M_P1 and M_P2 in triode with their series inductance, and their
    // overdrive rounded over channel_soft, which is chosen and not fitted
    parameter real m_sw_a_k = 0.003, m_sw_a_vth = 0.7, m_sw_a_l = 0, m_sw_b_k = 0.01, m_sw_b_vth = 0.7, m_sw_b_l = 0;
    parameter real m_p1_k = 0.002, m_p1_vth = 0.7, m_p1_l = 0, m_p2_k = 0.003, m_p2_vth = 0.7, m_p2_l = 0;
    parameter real channel_soft = 0.05;

    // Drain and source junctions to the substrate, of M_SW_A and M_SW_B together and of each leg
    parameter real m_sw_js = 1f, m_sw_jn = 1;
    parameter real m_p1_js = 0.2f, m_p1_jn = 1, m_p2_js = 0.3f, m_p2_jn = 1;

    // M_CB, M_CC and the mirror's M_PD between drain (d), gate (g) and vss (s), off and on
    parameter real m_cb_ds_g_off = 0, m_cb_ds_c_off = 0, m_cb_ds_g_on = 0, m_cb_ds_c_on = 0;
    parameter real m_cb_dg_g_off = 0, m_cb_dg_c_off = 0, m_cb_dg_g_on = 0, m_cb_dg_c_on = 0;
    parameter real m_cb_gs_g_off = 0, m_cb_gs_c_off = 0, m_cb_gs_g_on = 0, m_cb_gs_c_on = 0;
    parameter real m_cc_ds_g_off = 0, m_cc_ds_c_off = 0, m_cc_ds_g_on = 0, m_cc_ds_c_on = 0;
    parameter real m_cc_dg_g_off = 0, m_cc_dg_c_off = 0, m_cc_dg_g_on = 0, m_cc_dg_c_on = 0;
    parameter real m_cc_gs_g_off = 0, m_cc_gs_c_off = 0, m_cc_gs_g_on = 0, m_cc_gs_c_on = 0;
    parameter real m_pd_ds_g_off = 0, m_pd_ds_c_off = 0, m_pd_ds_g_on = 0, m_pd_ds_c_on = 0;
    parameter real m_pd_dg_g_off = 0, m_pd_dg_c_off = 0, m_pd_dg_g_on = 0, m_pd_dg_c_on = 0;
    parameter real m_pd_gs_g_off = 0, m_pd_gs_c_off = 0, m_pd_gs_g_on = 0, m_pd_gs_c_on = 0;

    // Losses of the same pairs, which carry no DC
    parameter real m_cb_ds_ga_off = 0, m_cb_ds_ga_on = 0, m_cb_ds_rs_off = 1, m_cb_ds_cs_off = 0, m_cb_ds_rs_on = 1, m_cb_ds_cs_on = 0;
    parameter real m_cb_dg_ga_off = 0, m_cb_dg_ga_on = 0, m_cb_dg_rs_off = 1, m_cb_dg_cs_off = 0, m_cb_dg_rs_on = 1, m_cb_dg_cs_on = 0;
    parameter real m_cb_gs_ga_off = 0, m_cb_gs_ga_on = 0, m_cb_gs_rs_off = 1, m_cb_gs_cs_off = 0, m_cb_gs_rs_on = 1, m_cb_gs_cs_on = 0;
    parameter real m_cc_ds_ga_off = 0, m_cc_ds_ga_on = 0, m_cc_ds_rs_off = 1, m_cc_ds_cs_off = 0, m_cc_ds_rs_on = 1, m_cc_ds_cs_on = 0;
    parameter real m_cc_dg_ga_off = 0, m_cc_dg_ga_on = 0, m_cc_dg_rs_off = 1, m_cc_dg_cs_off = 0, m_cc_dg_rs_on = 1, m_cc_dg_cs_on = 0;
    parameter real m_cc_gs_ga_off = 0, m_cc_gs_ga_on = 0, m_cc_gs_rs_off = 1, m_cc_gs_cs_off = 0, m_cc_gs_rs_on = 1, m_cc_gs_cs_on = 0;
    parameter real m_pd_ds_ga_off = 0, m_pd_ds_ga_on = 0, m_pd_ds_rs_off = 1, m_pd_ds_cs_off = 0, m_pd_ds_rs_on = 1, m_pd_ds_cs_on = 0;
    parameter real m_pd_dg_ga_off = 0, m_pd_dg_ga_on = 0, m_pd_dg_rs_off = 1, m_pd_dg_cs_off = 0, m_pd_dg_rs_on = 1, m_pd_dg_cs_on = 0;
    parameter real m_pd_gs_ga_off = 0, m_pd_gs_ga_on = 0, m_pd_gs_rs_off = 1, m_pd_gs_cs_off = 0, m_pd_gs_rs_on = 1, m_pd_gs_cs_on = 0;

    // Switch gate clamps from drain to vss, with their gates held by the driver, off and on
    parameter real m_clamp_ds_g_off = 0, m_clamp_ds_c_off = 0, m_clamp_ds_g_on = 0, m_clamp_ds_c_on = 0;
    parameter real m_clamp_b_ds_g_off = 0, m_clamp_b_ds_c_off = 0, m_clamp_b_ds_g_on = 0, m_clamp_b_ds_c_on = 0;

    // Losses of the switch gate clamps, which carry no DC
    parameter real m_clamp_ds_ga_off = 0, m_clamp_ds_ga_on = 0, m_clamp_ds_rs_off = 1, m_clamp_ds_cs_off = 0, m_clamp_ds_rs_on = 1, m_clamp_ds_cs_on = 0;
    parameter real m_clamp_b_ds_ga_off = 0, m_clamp_b_ds_ga_on = 0, m_clamp_b_ds_rs_off = 1, m_clamp_b_ds_cs_off = 0, m_clamp_b_ds_rs_on = 1, m_clamp_b_ds_cs_on = 0;

    // mode_driver's output at gain_en_b, in gain mode and in bypass
    parameter real g_gain_en_b_gain = 10m, c_gain_en_b_gain = 0, g_gain_en_b_bypass = 10m, c_gain_en_b_bypass = 0;

    // Wiring capacitance to ground
    parameter real cw_rf_in = 0, cw_rf_out = 0, cw_base = 0, cw_vb = 0, cw_e1 = 0, cw_emit = 0;
    parameter real cw_mid = 0, cw_coll = 0, cw_vcc_lna = 0, cw_cb2 = 0, cw_fb_mid = 0;
    parameter real cw_sw_drain = 0, cw_sw_gate = 0, cw_sw_b_gate = 0, cw_sw_source = 0, cw_sw_out = 0;
    parameter real cw_bias_mid = 0, cw_leg1_top = 0, cw_leg1_gate = 0, cw_leg1_bottom = 0;
    parameter real cw_leg2_top = 0, cw_leg2_gate = 0, cw_leg2_bottom = 0, cw_gain_en_b = 0;

    // Wiring capacitance between nets
    parameter real cw_e1_emit = 0, cw_sw_drain_sw_source = 0, cw_cb2_vcc_lna = 0;
    parameter real cw_sw_gate_sw_source = 0, cw_cb2_mid = 0, cw_rf_in_sw_drain = 0;
    parameter real cw_sw_out_sw_source = 0, cw_sw_drain_sw_gate = 0, cw_rf_in_bias_mid = 0;
    parameter real cw_base_e1 = 0, cw_cb2_rf_out = 0, cw_e1_mid = 0, cw_coll_mid = 0;
    parameter real cw_coll_rf_out = 0, cw_base_fb_mid = 0, cw_base_rf_in = 0, cw_base_vb = 0;
    parameter real cw_rf_out_vcc_lna = 0, cw_rf_in_fb_mid = 0, cw_cb2_coll = 0, cw_base_mid = 0;
    parameter real cw_sw_drain_sw_b_gate = 0, cw_sw_b_gate_sw_source = 0;
    parameter real cw_rf_in_leg1_top = 0, cw_leg1_top_leg1_gate = 0, cw_leg1_top_leg1_bottom = 0;
    parameter real cw_leg1_gate_leg1_bottom = 0, cw_bias_mid_leg1_top = 0;
    parameter real cw_rf_out_leg2_top = 0, cw_leg2_top_leg2_gate = 0, cw_leg2_top_leg2_bottom = 0;
    parameter real cw_leg2_gate_leg2_bottom = 0;
    parameter real cw_coll_gain_en_b = 0, cw_base_gain_en_b = 0, cw_gain_en_b_vb = 0, cw_bias_mid_gain_en_b = 0;

    // Supply and reference currents
    parameter real i_vdd_gain = 8m, i_vdd_bypass = 0, i_vdd_atten = 0;
    parameter real g_iref_gain = 0.25m, g_iref_bypass = 1n;

    real bypass_mode, gain, atten_level, atten_en, switch_b_en, switch_b_en_b;

    analog begin
        // Modes from the pins, smooth so that the solver sees no step
        bypass_mode = 0.5 * (1 + tanh((V(bypass, vss) - mode_level * V(vdd, vss)) / (2 * mode_width)));
        atten_level = 0.5 * (1 + tanh((V(atten, vss) - mode_level * V(vdd, vss)) / (2 * mode_width)));
        gain = 1 - bypass_mode;

        // Decode as in mode_driver. The cascode takes its bypass values in the attenuated range too.
        atten_en = bypass_mode * atten_level;
        switch_b_en = bypass_mode * (1 - atten_level);
        switch_b_en_b = 1 - switch_b_en;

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

        // gain_en_b from mode_driver, low in gain mode and at vdd otherwise
        I(gain_en_b, vss) <+ (gain * g_gain_en_b_gain + bypass_mode * g_gain_en_b_bypass) * (V(gain_en_b, vss) - bypass_mode * V(vdd, vss));
        I(gain_en_b, vss) <+ ddt((gain * c_gain_en_b_gain + bypass_mode * c_gain_en_b_bypass) * V(gain_en_b, vss));
        `thermal(gain_en_b, vss, gain * g_gain_en_b_gain + bypass_mode * g_gain_en_b_bypass, "gain_en_b")

        // Mirror pull-down, on with gain_en_b
        `mos_pair(vb, vss, m_pd_ds, m_pd_ds_rc, bypass_mode, m_pd_ds_g_off, m_pd_ds_c_off, m_pd_ds_g_on, m_pd_ds_c_on, m_pd_ds_ga_off, m_pd_ds_ga_on, m_pd_ds_rs_off, m_pd_ds_cs_off, m_pd_ds_rs_on, m_pd_ds_cs_on)
        `mos_pair(vb, gain_en_b, m_pd_dg, m_pd_dg_rc, bypass_mode, m_pd_dg_g_off, m_pd_dg_c_off, m_pd_dg_g_on, m_pd_dg_c_on, m_pd_dg_ga_off, m_pd_dg_ga_on, m_pd_dg_rs_off, m_pd_dg_cs_off, m_pd_dg_rs_on, m_pd_dg_cs_on)
        `mos_pair(gain_en_b, vss, m_pd_gs, m_pd_gs_rc, bypass_mode, m_pd_gs_g_off, m_pd_gs_c_off, m_pd_gs_g_on, m_pd_gs_c_on, m_pd_gs_ga_off, m_pd_gs_ga_on, m_pd_gs_rs_off, m_pd_gs_cs_off, m_pd_gs_rs_on, m_pd_gs_cs_on)

        // Supply header, on in gain mode only
        I(vdd, vcc_lna) <+ V(vdd, vcc_lna) * (gain / r_header + bypass_mode / r_header_off);

        // Cascode clamps, on with gain_en_b
        `mos_pair(base, vss, m_cb_ds, m_cb_ds_rc, bypass_mode, m_cb_ds_g_off, m_cb_ds_c_off, m_cb_ds_g_on, m_cb_ds_c_on, m_cb_ds_ga_off, m_cb_ds_ga_on, m_cb_ds_rs_off, m_cb_ds_cs_off, m_cb_ds_rs_on, m_cb_ds_cs_on)
        `mos_pair(base, gain_en_b, m_cb_dg, m_cb_dg_rc, bypass_mode, m_cb_dg_g_off, m_cb_dg_c_off, m_cb_dg_g_on, m_cb_dg_c_on, m_cb_dg_ga_off, m_cb_dg_ga_on, m_cb_dg_rs_off, m_cb_dg_cs_off, m_cb_dg_rs_on, m_cb_dg_cs_on)
        `mos_pair(gain_en_b, vss, m_cb_gs, m_cb_gs_rc, bypass_mode, m_cb_gs_g_off, m_cb_gs_c_off, m_cb_gs_g_on, m_cb_gs_c_on, m_cb_gs_ga_off, m_cb_gs_ga_on, m_cb_gs_rs_off, m_cb_gs_cs_off, m_cb_gs_rs_on, m_cb_gs_cs_on)
        `mos_pair(coll, vss, m_cc_ds, m_cc_ds_rc, bypass_mode, m_cc_ds_g_off, m_cc_ds_c_off, m_cc_ds_g_on, m_cc_ds_c_on, m_cc_ds_ga_off, m_cc_ds_ga_on, m_cc_ds_rs_off, m_cc_ds_cs_off, m_cc_ds_rs_on, m_cc_ds_cs_on)
        `mos_pair(coll, gain_en_b, m_cc_dg, m_cc_dg_rc, bypass_mode, m_cc_dg_g_off, m_cc_dg_c_off, m_cc_dg_g_on, m_cc_dg_c_on, m_cc_dg_ga_off, m_cc_dg_ga_on, m_cc_dg_rs_off, m_cc_dg_cs_off, m_cc_dg_rs_on, m_cc_dg_cs_on)
        `mos_pair(gain_en_b, vss, m_cc_gs, m_cc_gs_rc, bypass_mode, m_cc_gs_g_off, m_cc_gs_c_off, m_cc_gs_g_on, m_cc_gs_c_on, m_cc_gs_ga_off, m_cc_gs_ga_on, m_cc_gs_rs_off, m_cc_gs_cs_off, m_cc_gs_rs_on, m_cc_gs_cs_on)

        // Switch between its DC blocks
        `capacitor(rf_in, sw_drain, c_s1)
        `capacitor(sw_source, sw_out, c_s2)

        // M_SW_A, on with gain_en_b in bypass and in the attenuated range
        `mos_pair(sw_drain, sw_source, m_sw_a_ds, m_sw_a_ds_rc, bypass_mode, m_sw_a_ds_g_off, m_sw_a_ds_c_off, m_sw_a_ds_g_on, m_sw_a_ds_c_on, m_sw_a_ds_ga_off, m_sw_a_ds_ga_on, m_sw_a_ds_rs_off, m_sw_a_ds_cs_off, m_sw_a_ds_rs_on, m_sw_a_ds_cs_on)
        `mos_pair(sw_drain, sw_gate, m_sw_a_dg, m_sw_a_dg_rc, bypass_mode, m_sw_a_dg_g_off, m_sw_a_dg_c_off, m_sw_a_dg_g_on, m_sw_a_dg_c_on, m_sw_a_dg_ga_off, m_sw_a_dg_ga_on, m_sw_a_dg_rs_off, m_sw_a_dg_cs_off, m_sw_a_dg_rs_on, m_sw_a_dg_cs_on)
        `mos_pair(sw_gate, sw_source, m_sw_a_gs, m_sw_a_gs_rc, bypass_mode, m_sw_a_gs_g_off, m_sw_a_gs_c_off, m_sw_a_gs_g_on, m_sw_a_gs_c_on, m_sw_a_gs_ga_off, m_sw_a_gs_ga_on, m_sw_a_gs_rs_off, m_sw_a_gs_cs_off, m_sw_a_gs_rs_on, m_sw_a_gs_cs_on)
        `mos_pair(sw_drain, vss, m_sw_a_d0, m_sw_a_d0_rc, bypass_mode, m_sw_a_d0_g_off, m_sw_a_d0_c_off, m_sw_a_d0_g_on, m_sw_a_d0_c_on, m_sw_a_d0_ga_off, m_sw_a_d0_ga_on, m_sw_a_d0_rs_off, m_sw_a_d0_cs_off, m_sw_a_d0_rs_on, m_sw_a_d0_cs_on)
        `mos_pair(sw_gate, vss, m_sw_a_g0, m_sw_a_g0_rc, bypass_mode, m_sw_a_g0_g_off, m_sw_a_g0_c_off, m_sw_a_g0_g_on, m_sw_a_g0_c_on, m_sw_a_g0_ga_off, m_sw_a_g0_ga_on, m_sw_a_g0_rs_off, m_sw_a_g0_cs_off, m_sw_a_g0_rs_on, m_sw_a_g0_cs_on)
        `mos_pair(sw_source, vss, m_sw_a_s0, m_sw_a_s0_rc, bypass_mode, m_sw_a_s0_g_off, m_sw_a_s0_c_off, m_sw_a_s0_g_on, m_sw_a_s0_c_on, m_sw_a_s0_ga_off, m_sw_a_s0_ga_on, m_sw_a_s0_rs_off, m_sw_a_s0_cs_off, m_sw_a_s0_rs_on, m_sw_a_s0_cs_on)
        `channel(sw_drain, sw_gate, sw_source, m_sw_a_x, m_sw_a_k, m_sw_a_vth, m_sw_a_l, "m_sw_a")

        // M_SW_B, on with switch_b_en in bypass only
        `mos_pair(sw_drain, sw_source, m_sw_b_ds, m_sw_b_ds_rc, switch_b_en, m_sw_b_ds_g_off, m_sw_b_ds_c_off, m_sw_b_ds_g_on, m_sw_b_ds_c_on, m_sw_b_ds_ga_off, m_sw_b_ds_ga_on, m_sw_b_ds_rs_off, m_sw_b_ds_cs_off, m_sw_b_ds_rs_on, m_sw_b_ds_cs_on)
        `mos_pair(sw_drain, sw_b_gate, m_sw_b_dg, m_sw_b_dg_rc, switch_b_en, m_sw_b_dg_g_off, m_sw_b_dg_c_off, m_sw_b_dg_g_on, m_sw_b_dg_c_on, m_sw_b_dg_ga_off, m_sw_b_dg_ga_on, m_sw_b_dg_rs_off, m_sw_b_dg_cs_off, m_sw_b_dg_rs_on, m_sw_b_dg_cs_on)
        `mos_pair(sw_b_gate, sw_source, m_sw_b_gs, m_sw_b_gs_rc, switch_b_en, m_sw_b_gs_g_off, m_sw_b_gs_c_off, m_sw_b_gs_g_on, m_sw_b_gs_c_on, m_sw_b_gs_ga_off, m_sw_b_gs_ga_on, m_sw_b_gs_rs_off, m_sw_b_gs_cs_off, m_sw_b_gs_rs_on, m_sw_b_gs_cs_on)
        `mos_pair(sw_drain, vss, m_sw_b_d0, m_sw_b_d0_rc, switch_b_en, m_sw_b_d0_g_off, m_sw_b_d0_c_off, m_sw_b_d0_g_on, m_sw_b_d0_c_on, m_sw_b_d0_ga_off, m_sw_b_d0_ga_on, m_sw_b_d0_rs_off, m_sw_b_d0_cs_off, m_sw_b_d0_rs_on, m_sw_b_d0_cs_on)
        `mos_pair(sw_b_gate, vss, m_sw_b_g0, m_sw_b_g0_rc, switch_b_en, m_sw_b_g0_g_off, m_sw_b_g0_c_off, m_sw_b_g0_g_on, m_sw_b_g0_c_on, m_sw_b_g0_ga_off, m_sw_b_g0_ga_on, m_sw_b_g0_rs_off, m_sw_b_g0_cs_off, m_sw_b_g0_rs_on, m_sw_b_g0_cs_on)
        `mos_pair(sw_source, vss, m_sw_b_s0, m_sw_b_s0_rc, switch_b_en, m_sw_b_s0_g_off, m_sw_b_s0_c_off, m_sw_b_s0_g_on, m_sw_b_s0_c_on, m_sw_b_s0_ga_off, m_sw_b_s0_ga_on, m_sw_b_s0_rs_off, m_sw_b_s0_cs_off, m_sw_b_s0_rs_on, m_sw_b_s0_cs_on)
        `channel(sw_drain, sw_b_gate, sw_source, m_sw_b_x, m_sw_b_k, m_sw_b_vth, m_sw_b_l, "m_sw_b")

        // Switch junctions
        `junction(sw_drain, m_sw_js, m_sw_jn)
        `junction(sw_source, m_sw_js, m_sw_jn)

        // M_SW_A's gate fed from gain_en_b, with its clamp on in gain mode
        `resistor(sw_gate, gain_en_b, r_g, "r_g")
        `mos_pair(sw_gate, vss, m_clamp_ds, m_clamp_ds_rc, gain, m_clamp_ds_g_off, m_clamp_ds_c_off, m_clamp_ds_g_on, m_clamp_ds_c_on, m_clamp_ds_ga_off, m_clamp_ds_ga_on, m_clamp_ds_rs_off, m_clamp_ds_cs_off, m_clamp_ds_rs_on, m_clamp_ds_cs_on)

        // M_SW_B's gate fed from switch_b_en, with its clamp on with switch_b_en_b
        `gate_feed(sw_b_gate, switch_b_en, r_g_b, "r_g_b")
        `mos_pair(sw_b_gate, vss, m_clamp_b_ds, m_clamp_b_ds_rc, switch_b_en_b, m_clamp_b_ds_g_off, m_clamp_b_ds_c_off, m_clamp_b_ds_g_on, m_clamp_b_ds_c_on, m_clamp_b_ds_ga_off, m_clamp_b_ds_ga_on, m_clamp_b_ds_rs_off, m_clamp_b_ds_cs_off, m_clamp_b_ds_rs_on, m_clamp_b_ds_cs_on)

        // Switch bias at half of v12
        `resistor(sw_drain, bias_mid, r_bias_d, "r_bias_d")
        `resistor(sw_source, bias_mid, r_bias_s, "r_bias_s")
        `resistor(v12, bias_mid, r_div_top, "r_div_top")
        `resistor(bias_mid, vss, r_div_bot, "r_div_bot")
        `capacitor(bias_mid, vss, c_mid)

        // Series coil to the output
        `coil(sw_out, ls_mid, rf_out, l_s, r_ls, "l_s")

        // Attenuator leg at rf_in, on with atten_en
        `capacitor(rf_in, leg1_top, c_p1)
        `mos_pair(leg1_top, leg1_bottom, m_p1_ds, m_p1_ds_rc, atten_en, m_p1_ds_g_off, m_p1_ds_c_off, m_p1_ds_g_on, m_p1_ds_c_on, m_p1_ds_ga_off, m_p1_ds_ga_on, m_p1_ds_rs_off, m_p1_ds_cs_off, m_p1_ds_rs_on, m_p1_ds_cs_on)
        `mos_pair(leg1_top, leg1_gate, m_p1_dg, m_p1_dg_rc, atten_en, m_p1_dg_g_off, m_p1_dg_c_off, m_p1_dg_g_on, m_p1_dg_c_on, m_p1_dg_ga_off, m_p1_dg_ga_on, m_p1_dg_rs_off, m_p1_dg_cs_off, m_p1_dg_rs_on, m_p1_dg_cs_on)
        `mos_pair(leg1_gate, leg1_bottom, m_p1_gs, m_p1_gs_rc, atten_en, m_p1_gs_g_off, m_p1_gs_c_off, m_p1_gs_g_on, m_p1_gs_c_on, m_p1_gs_ga_off, m_p1_gs_ga_on, m_p1_gs_rs_off, m_p1_gs_cs_off, m_p1_gs_rs_on, m_p1_gs_cs_on)
        `mos_pair(leg1_top, vss, m_p1_d0, m_p1_d0_rc, atten_en, m_p1_d0_g_off, m_p1_d0_c_off, m_p1_d0_g_on, m_p1_d0_c_on, m_p1_d0_ga_off, m_p1_d0_ga_on, m_p1_d0_rs_off, m_p1_d0_cs_off, m_p1_d0_rs_on, m_p1_d0_cs_on)
        `mos_pair(leg1_gate, vss, m_p1_g0, m_p1_g0_rc, atten_en, m_p1_g0_g_off, m_p1_g0_c_off, m_p1_g0_g_on, m_p1_g0_c_on, m_p1_g0_ga_off, m_p1_g0_ga_on, m_p1_g0_rs_off, m_p1_g0_cs_off, m_p1_g0_rs_on, m_p1_g0_cs_on)
        `mos_pair(leg1_bottom, vss, m_p1_s0, m_p1_s0_rc, atten_en, m_p1_s0_g_off, m_p1_s0_c_off, m_p1_s0_g_on, m_p1_s0_c_on, m_p1_s0_ga_off, m_p1_s0_ga_on, m_p1_s0_rs_off, m_p1_s0_cs_off, m_p1_s0_rs_on, m_p1_s0_cs_on)
        `channel(leg1_top, leg1_gate, leg1_bottom, m_p1_x, m_p1_k, m_p1_vth, m_p1_l, "m_p1")
        `junction(leg1_top, m_p1_js, m_p1_jn)
        `junction(leg1_bottom, m_p1_js, m_p1_jn)
        `capacitor(leg1_bottom, vss, c_q1)
        `resistor(leg1_top, bias_mid, r_pb1, "r_pb1")
        `resistor(leg1_bottom, bias_mid, r_qb1, "r_qb1")
        `gate_feed(leg1_gate, atten_en, r_pg1, "r_pg1")

        // Attenuator leg at rf_out, on with atten_en
        `capacitor(rf_out, leg2_top, c_p2)
        `mos_pair(leg2_top, leg2_bottom, m_p2_ds, m_p2_ds_rc, atten_en, m_p2_ds_g_off, m_p2_ds_c_off, m_p2_ds_g_on, m_p2_ds_c_on, m_p2_ds_ga_off, m_p2_ds_ga_on, m_p2_ds_rs_off, m_p2_ds_cs_off, m_p2_ds_rs_on, m_p2_ds_cs_on)
        `mos_pair(leg2_top, leg2_gate, m_p2_dg, m_p2_dg_rc, atten_en, m_p2_dg_g_off, m_p2_dg_c_off, m_p2_dg_g_on, m_p2_dg_c_on, m_p2_dg_ga_off, m_p2_dg_ga_on, m_p2_dg_rs_off, m_p2_dg_cs_off, m_p2_dg_rs_on, m_p2_dg_cs_on)
        `mos_pair(leg2_gate, leg2_bottom, m_p2_gs, m_p2_gs_rc, atten_en, m_p2_gs_g_off, m_p2_gs_c_off, m_p2_gs_g_on, m_p2_gs_c_on, m_p2_gs_ga_off, m_p2_gs_ga_on, m_p2_gs_rs_off, m_p2_gs_cs_off, m_p2_gs_rs_on, m_p2_gs_cs_on)
        `mos_pair(leg2_top, vss, m_p2_d0, m_p2_d0_rc, atten_en, m_p2_d0_g_off, m_p2_d0_c_off, m_p2_d0_g_on, m_p2_d0_c_on, m_p2_d0_ga_off, m_p2_d0_ga_on, m_p2_d0_rs_off, m_p2_d0_cs_off, m_p2_d0_rs_on, m_p2_d0_cs_on)
        `mos_pair(leg2_gate, vss, m_p2_g0, m_p2_g0_rc, atten_en, m_p2_g0_g_off, m_p2_g0_c_off, m_p2_g0_g_on, m_p2_g0_c_on, m_p2_g0_ga_off, m_p2_g0_ga_on, m_p2_g0_rs_off, m_p2_g0_cs_off, m_p2_g0_rs_on, m_p2_g0_cs_on)
        `mos_pair(leg2_bottom, vss, m_p2_s0, m_p2_s0_rc, atten_en, m_p2_s0_g_off, m_p2_s0_c_off, m_p2_s0_g_on, m_p2_s0_c_on, m_p2_s0_ga_off, m_p2_s0_ga_on, m_p2_s0_rs_off, m_p2_s0_cs_off, m_p2_s0_rs_on, m_p2_s0_cs_on)
        `channel(leg2_top, leg2_gate, leg2_bottom, m_p2_x, m_p2_k, m_p2_vth, m_p2_l, "m_p2")
        `junction(leg2_top, m_p2_js, m_p2_jn)
        `junction(leg2_bottom, m_p2_js, m_p2_jn)
        `capacitor(leg2_bottom, vss, c_q2)
        `resistor(leg2_top, bias_mid, r_pb2, "r_pb2")
        `resistor(leg2_bottom, bias_mid, r_qb2, "r_qb2")
        `gate_feed(leg2_gate, atten_en, r_pg2, "r_pg2")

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
        `capacitor(sw_b_gate, vss, cw_sw_b_gate)
        `capacitor(sw_source, vss, cw_sw_source)
        `capacitor(sw_out, vss, cw_sw_out)
        `capacitor(bias_mid, vss, cw_bias_mid)
        `capacitor(leg1_top, vss, cw_leg1_top)
        `capacitor(leg1_gate, vss, cw_leg1_gate)
        `capacitor(leg1_bottom, vss, cw_leg1_bottom)
        `capacitor(leg2_top, vss, cw_leg2_top)
        `capacitor(leg2_gate, vss, cw_leg2_gate)
        `capacitor(leg2_bottom, vss, cw_leg2_bottom)
        `capacitor(gain_en_b, vss, cw_gain_en_b)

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
        `capacitor(sw_drain, sw_b_gate, cw_sw_drain_sw_b_gate)
        `capacitor(sw_b_gate, sw_source, cw_sw_b_gate_sw_source)
        `capacitor(rf_in, leg1_top, cw_rf_in_leg1_top)
        `capacitor(leg1_top, leg1_gate, cw_leg1_top_leg1_gate)
        `capacitor(leg1_top, leg1_bottom, cw_leg1_top_leg1_bottom)
        `capacitor(leg1_gate, leg1_bottom, cw_leg1_gate_leg1_bottom)
        `capacitor(bias_mid, leg1_top, cw_bias_mid_leg1_top)
        `capacitor(rf_out, leg2_top, cw_rf_out_leg2_top)
        `capacitor(leg2_top, leg2_gate, cw_leg2_top_leg2_gate)
        `capacitor(leg2_top, leg2_bottom, cw_leg2_top_leg2_bottom)
        `capacitor(leg2_gate, leg2_bottom, cw_leg2_gate_leg2_bottom)
        `capacitor(coll, gain_en_b, cw_coll_gain_en_b)
        `capacitor(base, gain_en_b, cw_base_gain_en_b)
        `capacitor(gain_en_b, vb, cw_gain_en_b_vb)
        `capacitor(bias_mid, gain_en_b, cw_bias_mid_gain_en_b)

        // Supply and reference currents
        I(vdd, vss) <+ gain * i_vdd_gain + switch_b_en * i_vdd_bypass + atten_en * i_vdd_atten;
        I(iref, vss) <+ (gain * g_iref_gain + bypass_mode * g_iref_bypass) * V(iref, vss);
    end
endmodule
