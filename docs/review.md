# Review table: the design-review findings and what covers them

One row per finding of the design review of the plan (O ordinary operation, L limits and mode
changes, B budgets). Figures name their run: `signoff sim signoff/th.toml BENCH --corner C
--samples 0` (while designing) or the sign-off run `signoff run signoff/th.toml` (all corners;
its table lies in build/signoff/th/spec/table.md after a run). Status: met, pending (listed in
`signoff/pending`), or the issue that will cover it.

| finding | test or run | figure | status |
|---|---|---|---|
| O1 ac bench input CM | `ac`: each input's DC path is 1 GH in series with V(vcmi) - V(vcm); prints input CM, tail, xn, xp and Vds - Vdsat of the five stacked devices and (since the second pass) of every booster device; no gain_db when one is out | tt: input CM at vcmi, least stack margin 68 mV; gain_db 107.3 | met at tt; ff_hot: see gain in `signoff/pending` |
| O2 floating DC nodes | `loop`, `noise`: hold as DC (benches/hold_dc.inc), 1 GH paths to the OTA inputs, DC-only CM servo, op checks (input CM within 1 mV of vcmi, output CM within 1 mV of VCM, stacked devices saturated) gate every figure; the flip switches' charged boot capacitors stand in as ideal gate levels | loop tt: input CM 0.01 mV off vcmi, output CM 0.001 mV off VCM | met at tt; the comparison with the end of a settle hold (within 10 mV at tt and ss_cold) is not run yet: pending (review_o2_op) |
| O3 C_U polarity | `boost`: a DC perturbation at the probe raises xn_p and bn_p falls (sign_n = 1), likewise xp_p/bp_p (sign_p = 1); cu_pair joins gn_p to xn_n, gn_n to xn_p (ip/ota_core.sp) | sign_n = 1, sign_p = 1 at tt, ss_cold, ss_hot; sign_p fails at ff_cold (an ill-conditioned test, listed as review_o3_sign) | met at tt; the G(s) and ac agreement on the doublet needs G(s): pending (gs_model) |
| O4/B1 gain budget | `ac` at every corner; `boost` prints each booster's DC gain | sign-off run: gain_db 107.3 tt, 109.5 ss_cold, 103.0 ss_hot, 109.3 ff_cold, none at ff_hot (boosters out of saturation); a_bn 57.2, a_bp 53.6 dB at tt | met at four corners; ff_hot pending (th:spec:gain); k_r and gamma need G(s): pending (gs_model) |
| L1 switches at mid-supply | `switches`: Ron of every switch over 0.4-1.4 V; `steps`: a 50 mV step | Ron max tt / ss_cold: sampling 118 / 116 ohm, flip 320 / 318 ohm, top plate and reset 671 / 674 ohm; step_50mv 8.5 ns at tt | switches met at every corner of the sign-off run (flip at most 517 ohm at ss_hot); the 50 mV step: tt 12.5, ss_hot 16.1, ff_cold 10.1 ns, none at ss_cold and ff_hot (CM gate): pending |
| L2 reset and warm-up | rst_n low gives p1 = p1e = p2 = 0 and rst = 1 (`logic`, failures = 0); cmfb_sc precharges under rst; every transient's post prints no figure unless the output CM is within 1 mV of VCM and the held value moved < 10 uV over two cycles; `settle_2n` (12 warm-up frames) against `settle` (6) | tt: settle 29.175 ns, settle_2n 29.185 ns; CM -0.31 mV before the measured hold | met at tt; at ss_cold both benches print no figure (CM 1.4-1.7 mV off VCM): pending (th:spec:settle_2n); sfdr with N and 2N warm-up frames not run yet: pending (review_l2_sfdr) |
| L3 booster slewing | `steps`: 0.05-0.8 V steps, peak xn, gn, xp, gp swings and xn's recovery time | first OTA cut at tt: 0.8 V step: peak xn 192 mV, gn 216 mV, xn back within 1 mV in 23 ns; sign-off run: all steps settle in <= 32.2 ns where measured (tt, ss_hot, ff_cold) | run; the model's recovery term waits for the model (th_model) |
| L4 breaking the booster loops | ota_core has bn/gn and bp/gp as separate pins, joined by net name in th_core; `boost` breaks each loop between them by double injection (Tian) | sign-off run: pm_n_deg 76.0-76.6, pm_p_deg 75.3-77.7 at tt, ss_cold, ss_hot, ff_cold; none at ff_hot | met on the schematic at four corners; on the extracted core when it is drawn (ota_core) |
| B2 booster noise through C_U | `noise` at 125 C with and without C_U (benches/noise_cu0.inc) | sign-off run, 125 C: snr_db 65.6-65.9, snr_cu0_db 66.6-66.9 over the corners (tt: P_hold 3.6e-8 V2 with C_U, 2.6e-8 without: the C_U term 1.0e-8 against the 0.5e-8 budget) | snr unmet: pending (th:spec:snr) |
| B3 stack at 125 C | `ac` at ss_hot, ff_hot, ss_cold with the outputs at VCM and +/-0.3 V a side: Vds - Vdsat of the five stacked devices, loop gain there | sign-off run: the five stacked devices saturated at VCM and +/-0.3 V a side at every corner; gain_pm03_db 100.8 at ss_hot; sfdr 97.6 dB at ss_hot | met for the stack; ff_hot boosters out of saturation: pending (th:spec:gain) |
| B4 booster current and the doublet | `boost` prints g_ma1, C_La and f'_ua; settle against settle_cu0 | sign-off run: settle 29.2 ns with C_U against settle_cu0 21.5 ns at tt (32.2 / 28.0 ns at ss_hot); hand estimate of the doublets: boost_n about 1.8 f_u, boost_p about 1.0 f_u | unmet: settle is not below settle_cu0 (review_b4_cu); f_zd/f_u from the ac response needs G(s): pending (gs_model) |
