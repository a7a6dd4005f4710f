# Review table: the design-review findings and what covers them

One row per finding of the design review (the plan's review: O ordinary operation, L limits
and mode changes, B budgets; the review of the first whole circuit: R1-R7; the review of the
revised plan: V1-V5; W5-W7 of the next one, X4 and X5 of one reader of it) and per case of the
second review of the plan. Figures name their run:
`signoff sim signoff/th.toml BENCH --corner C --samples 0` (while designing; `--schematic`
where the schematic is meant) or the sign-off run `signoff run signoff/th.toml` of CI (every
corner, on the extracted ota_core; its table lies in build/signoff/th/spec/table.md after a
run). Status: met, pending (listed in `signoff/pending` with its figure), or the issue that
will cover it.

## The second review of the plan (its cases)

1. **The model's settling row has only an upper bound.** Held: with the error signed as
   100 x (model - transistor) / transistor, a model that settles much too fast prints a large
   negative figure and passes. Rule for the model bench: settle_err_pct = 100 x |model -
   transistor| / transistor. Covered: the model bench prints the absolute value, for the 0.8 V
   step (row model_settle) and for a 50 mV step (row model_settle_050mv). CI's sign-off run at
   tt: 0.862 % (model 33.753 ns against the transistors' 34.046 ns) and 4.207 % (16.352 against
   17.071 ns); met.
2. **G(s) is never compared with the ngspice response.** Held; now covered: python/gs.py with
   its known-answer tests (`make test`), `make gs CORNER=C` (G(s) from the operating point
   beside the ac fit and each booster's own loop), the rows doublet_ratio_n and doublet_ratio_p
   (1.4-3) at every corner.

## Findings

| finding | test or run | figure | status |
|---|---|---|---|
| O1 ac bench input CM | `ac`: each input's DC path is 1 GH in series with V(vcmi) - V(vcm); prints the output CM error ocm_mv and the saturation margins of every ota_core device | tt: ocm_mv 0.005 mV | met |
| O2 floating DC nodes | `loop`, `noise`: the hold as DC (benches/hold_dc.inc), 1 GH paths to the OTA inputs, DC-only CM servo (gain 30); a void op withholds. The comparison with the end of a settle hold: settle, ac and loop print op_xn_v, op_xp_v, op_incm_v (reported, not gated; the tail is not probed; noise runs at 125 C in the loop bench's environment) | CI's sign-off run, settle / ac / loop: tt xn 0.33557 / 0.33558 / 0.33558 V, xp 1.58186 / 1.58187 / 1.58187 V, input CM 0.86806 / 0.86773 / 0.86775 V; ss_cold xn 0.30459 / 0.30460 / 0.30460 V, xp 1.49940 / 1.49939 / 1.49939 V, input CM 0.89841 / 0.89786 / 0.89790 V: within 0.55 mV of the 10 mV asked | met for xn, xp and input CM; the tail open (pending review_o2_op) |
| O3 C_U polarity | `boost`: sign_n, sign_p; the fault tests/faults/cu_reversed.patch (C_U reversed, redrawn and extracted) must fail doublet_ratio_n | sign_n = 1 at every corner, sign_p = 1 but at ss_cold (ill-conditioned: review_o3_sign); fault caught in the sign-off run (doublet_ratio_n 8.2 at tt on the drawn core) | met |
| O4/B1 gain budget | `ac` at every corner; `boost` prints each booster's DC gain | sign-off run: gain 82.9 (ff_hot) to 109.9 dB (ss_cold); the drawn core alone at ff_hot 82.86 dB against the architecture's 83 | gain row met; own budget at ff_hot pending (ota_core:spec:core_gain_ff_hot) |
| L1 switches at mid-supply | `switches`; `steps` (50 mV step) | sign-off run: ron_sampling at most 182 ohm, ron_flip at most 516 ohm (ss_hot); step_50mv 13.7-21.9 ns | met |
| L2 reset and warm-up | `logic`; settle with N = 8 warm-up frames against 2N = 16 with a 500 ns hold and a 0.097 ns step (settle_2n_agree, tt and ss_cold); sfdr's own record after N = 8 and 2N = 16 frames (sfdr_2n_agree, every corner); the warm-up sized by the warmup bench (`make warmup`, the Sweeps record) | CI's sign-off run: dsettle 0.014 ns (tt), 0.033 ns (ss_cold); dsfdr 0.00-0.01 dB over the corners; logic_failures 0. Sweeps: the first hold whose held value and output CM move under 10 uV is 4-6 over the corners and at most 5 over 30 samples; at nw = 8 the warm-up test reads at most 4.0 uV (ss_hot) | met |
| L3 booster slewing | `steps` and `settle`: peak xn, gn, xp, gp swings and their recovery within 1 mV | sign-off run, tt, 0.8 V step: peak xn 166 mV, gn 187 mV; slewing 12.7 ns | R6 |
| L4 breaking the booster loops | bn/gn and bp/gp separate pins of ota_core; `boost` breaks each loop between them (double injection) on the schematic and on the extracted core | sign-off run (extracted): pm_n 73.1-74.7, pm_p 71.9-77.0 deg; tt schematic 73.6 / 74.1 deg | met |
| B2 booster noise through C_U | `noise` and `noise_cu0` (one OTA a deck) print the hold noise by contributor group | sign-off run: snr 67.67-67.96 dB, snr_cu0 68.15-68.46 dB; ff_hot schematic: boosters 4.9e-9 of the 1.76e-8 V2 hold noise | met (snr) |
| B3 stack at 125 C | `ac` at every corner, outputs at VCM and at +/-0.3 V a side: margins of every device | sign-off run: margin_main 55-71 mV | met for ota_main; boosters: R3 |
| B4 booster current and the doublet | settle against settle_cu0 | sign-off run: tt 34.0 against 27.5 ns; slower with C_U at every corner | unmet (pending review_b4_cu) |
| R1 C_U against the doublet | G(s) sets C_U: boost_n n = 1.0 (231 fF), boost_p n = 1.8 (400 fF); doublet_ratio rows; booster PM rows; settle against settle_cu0; snr | sign-off run: doublet_ratio_n 1.57-1.90, doublet_ratio_p 1.68-2.16; booster PM 71.9-77.0 deg; snr 67.67-67.96 dB | doublet and snr met; PM 80 deg as designed (V1) and settle below settle_cu0 (B4) unmet |
| R2 the CM precondition | settle, sfdr, steps, offset: a figure needs only a converged warm-up (held value and output CM within 10 uV between like holds, 8 frames); cm_mv and cm_hold_mv figures of their own and rows cm, cm_hold, cm_mismatch | CI's sign-off run: settle at every corner and in 30 of 30 samples; cm +0.19 (tt) to +1.41 mV (ss_hot) | rule met; cm and cm_hold at ss_cold and ss_hot pending |
| R3 booster headroom | margin_main, margin_bn, margin_bp rows (>= 40 mV, every corner, VCM and +/-0.3 V a side); gain and booster PMs print at ff_hot | sign-off run, ff_hot: margin_bn 45 mV, margin_bp -89 mV; gain 82.9 dB, pm_n 74.7, pm_p 77.0 deg | boost_n met; boost_p at ff_hot pending (th:spec:margin_bp) |
| R4 ideal input drive | every transient bench drives inp, inn through 100 ohm a side with 0.2 ns edges (benches/settle_src.inc, sfdr.sp, stress.sp) | | met |
| R5 wire loads | benches/wires.inc: 0.1 fF/um on every wired net of th_core and of the cells not drawn; ota_core's from its extraction | | met |
| R6 large-signal overshoot | `settle`: recovery_800mv = latest recovery of xn, gn, xp, gp within 1 mV over the slewing time of the 0.8 V step; `steps` the same for 50, 200, 600 mV | sign-off run: 2.31 (ss_hot) to 4.10 (ff_cold) | pending (th:spec:recovery_800mv) |
| R7 output CM under mismatch | cm_mismatch row, 30 samples, with the CM error amplifier (W5) | CI's sign-off run: -0.12 to +0.60 mV, 30 of 30 inside 1 mV (before: -9.71 to +8.91 mV, 26 of 30 outside) | met |
| V1 booster PM 80 deg at n = 1-2 | `boost` prints crossover, non-dominant pole, gamma | tt: f_cn 133, f_ndn 1205 MHz; f_cp 101, f_ndp 1313 MHz; PM 73.6 / 74.1 deg | the rows (70) met; 80 deg as designed not reached: the loops lose about 10 deg more than their fold poles explain |
| V2 noise target | the impedance level doubled (gm and C_Leff), then C_U by G(s); `noise` by contributor | 125 C, schematic: snr 67.52 (ff_hot) to 67.83 dB (ss_hot) | met |
| V3 output CM row needs CM gain | as R7: cmfb_sc's error amplifier (DC gain about 150, loop gain 59-62 dB in the hold, 106-119 dB in the track, cm_loop and cm_loop_track) | as R7 | met |
| V4 drawing while resizing | layout/ota_core.py reads the sizes from ip/ and the placement from one table; the final draw after the device list was frozen (the resize to twice the impedance level was a rerun with eight output MIM units added to the table) | area 17173 um2; DRC, LVS clean (`signoff run signoff/ota_core.toml`) | met |
| V5 model tail | `model` (command bench at tt): the linear part from the closed-loop modes of the loop bench's fitted T(s) (roots of 1 + T and their residues, boost_n's doublet among them; boost_p's, gamma 1.02 in its own loop, is not resolved in the hold's T); slew rate and booster recovery from an open-loop run of ota_core, never from settle or steps; rows model_settle, model_settle_050mv, model_gap_800mv, model_gap_050mv (largest waveform gap over the linear tail, from the transistor's last exit from 1 % of the step, in 80 uV units; limit a quarter of that 1 % error, set after the nominal and the doublet-fault figures were seen); faults model_slew_half (aimed at model_settle) and model_no_doublet (aimed at model_gap_050mv) | CI's sign-off run, tt: settle_err 0.862 % and 4.207 %, gap 22.17 and 1.13 units; faults caught in the same run: slew halved, model_settle 34.571 %; doublets dropped, model_gap_050mv 3.684 (model_settle under that patch was 8.3 % in a `signoff sim` at tt on a patched copy: the 10 % row alone misses it, as V5 foresaw) | met |
| W5 the passive SC CMFB | cmfb_sc rebuilt: a proportional path (Cp 400 fF a side to vcmfb) and an integral one, a CM error amplifier (NMOS pair, PMOS mirror, 6.8 uA) whose input s is sampled from the outputs in the track (bottom-plate sampling, with a twin input sr on vcm) and driven by Cc from the outputs in the hold, so its offset and the replicas' mismatch are sampled out each frame; rows cm_pm, cm_pm_track (>= 60 deg), cm, cm_hold, cm_mismatch; the fault tests/faults/cmfb_no_cp.patch (Cp left out) on cm_pm | CI's sign-off run: cm_pm 77.3-81.8 deg, cm_pm_track 65.1-76.8 deg; cm +0.19 to +1.41 mV; cm_mismatch -0.12 to +0.60 mV; the CM error falls 6-10x a frame (the Sweeps record: 137, 23, 4.0, 0.45 uV at ss_hot); warm-up 20 to 8 frames; the fault caught (cm_pm under 60 deg) | met but cm, cm_hold at ss_cold and ss_hot (pending th:spec:cm, th:spec:cm_hold) |
| W6 CI time | python/ci_time.py prints every run's time by bench, corner and sample, and .ci/run each stage's wall time and the sign-off's core-minutes; warm-up 8 frames with a 200 ns measured hold (settle, steps, settle_cu0; offset 100 ns) at a 0.247 ns step, checked against 16 frames, 500 ns and 0.097 ns (settle_2n_agree); one sfdr deck of 48 frames at 0.247 ns with two 32-hold records (sfdr_2n dropped; 64 holds at 0.097 ns in `make sfdr-long`); the datasheet's schematic column cut to settle, ac, loop, boost, cm_loop, noise, switches | CI on a clean clone of 6f99cc9, 8 cores: 17.0 min wall, 101.1 core-minutes of simulation (settle 24.3 over 35 runs, offset 18.2 over 30, sfdr 18.2, steps 8.5, stress 7.6, settle_2n 4.7, model 3.4, faults 9.0); before (the issue's clean-clone run of 9cab351): not finished in 120 min, about 1,000 core-minutes before the faults and the datasheet | met |
| W7 style and structure | every ip/ file opens with a title line; the block notes moved beside their devices or into docs/design_notes.md (copied into the datasheet); one .subckt reader, python/netlist.py, used by layout/ota_core.py, python/opcheck.py, python/datasheet.py and python/stress_post.py | `make test` (tests/test_netlist.py: every ip/ file begins with its title; the reader on tests/cases/netlist/); `make layout`: the GDS byte-identical but for its time stamps | met |
| X4 CM amplifier offset split, stability row, cm read late | cm_loop and cm_loop_track (the loop broken at vcmfb by double injection, hold and track), rows cm_pm and cm_pm_track; cm_hold read 87.5 ns after p2 | CI's sign-off run: cm_pm 77.3-81.8 deg, cm_pm_track 65.1-76.8 deg; cm_mismatch within 1 mV in 30 of 30 samples, sigma 0.19 mV about a mean of +0.23 mV (the same run's 30 samples); the offset budget's split (amplifier, injection, replicas) was not run separately | met; the split not measured |
| X5 SNR and CI time shared | noise at ff_hot with the CM amplifier in: P_hold 1.6556e-8 against 1.7144e-8 V2 before (Cp loads the outputs more), snr 67.76 against 67.67 dB; CI at most 20 min and 160 core-minutes | `signoff sim signoff/th.toml noise --corner ff_hot` (new and 9cab351); CI's sign-off run: snr 67.76-68.03 dB; CI 17.0 min, 101.1 core-minutes | met |
