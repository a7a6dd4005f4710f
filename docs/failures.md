# Design failures

Each failure met while building the track-and-hold: symptom, cause, fix, and the run that
showed it. Scratch runs lie in `build/work/<worker>/` (not committed); sign-off runs are
`signoff sim signoff/th.toml BENCH --corner C --samples 0`.

## ota_core and bias

1. **boost_p held xp at 1.0 V instead of 1.55 V, its output at 0.25 V.** Cause: NMOS sinks drawn
   as nf fingers of 2.2 um carried 2-6 % more than their single-finger replica (the kit's
   narrow-width terms use the total width; one nf = 2 device at 4.4 um fell into another bin and
   stopped with "Dsub negative"), so the CM control ran out of range. Fix: every mirrored NMOS
   is m copies of its replica width (nf = 1); PMOS fingers matched and stay. Run: first ac run
   at tt (scratch `w_ac_tt27`).
2. **The booster CM loops left xn 80 mV above vref_n.** Cause: the vref-side CM device was in
   triode (its diode sat too high) and the sense devices gained current through DIBL at
   L = 0.35. Fix: low-Vt diodes, CM devices at L = 0.5, a matching diode under the sense side:
   xn within 11 mV of vref_n, xp within 2 mV of vref_p at tt. Run: ac at tt.
3. **PMOS cascode margin at ss_hot with the outputs at +/-0.3 V was 25 mV.** Fix: the vref_p
   drop from 0.25 to 0.22 V (the triode PMOS in bias widened from 2 to 2.6 um): margins now
   >= 58 mV. Run: ac at ss_hot.
4. **boost_p's loop PM was 54 deg at tt (23 deg without C_U).** Cause: the fold node is its most
   sensitive pole (+50 fF costs 4 deg), then xp. Fix (partial): 50 uA cascode branches with
   L = 0.35 cascodes, the main PMOS cascode at L = 0.35, n about 2: 65 deg, still under the
   70 deg row (pending). Cost: gain at tt from 118 to 110 dB. Run: boost at tt.

## sw_boot and cmfb_sc

5. **Turn-off overstress of sw_boot: mn_goff1 Vds 2.41 V at v(in) = 1.4 V.** Cause: the gate was
   discharged to ground through a device whose gate sits at VDD. Fix: the gate discharges into
   the boot capacitor's bottom plate through mn_gd, gated from the boosted domain; the old path
   is a late off-state clamp. Run: scratch `c1`, `c2` (tt).
6. **sw_boot would not open for high inputs (8.4 ns at tt, never at ss_cold, v(in) = 1.4 V).**
   Cause: the discharge still went through the VDD-gated device, cut off for a high input.
   Fix: mn_gd gated by the boosted latch node. Run: scratch `c1`-`c4`.
7. **Boot charge lost, slow turn-off (Vgs 1.20-1.30 V in the second cycle, 12.6 ns).** Cause: a
   9 fF coupling kick too small: the pass PMOS stayed on while the gate discharged. Fix: a
   larger coupling MIM and a stronger driver for it. Run: scratch `c4`.
8. **The boosted-domain latch would not flip at ss_cold (turn-off about 2 ns, input crowbar).**
   Cause: the holder device beat the kick, whose edge was slow. Fix: onb inverter >= 2/4 um,
   coupling MIM 6 x 6 um, holder 0.42/0.15, mn_gd twice as wide. Run: scratch `k_t_ss04`.
9. **A VDD-gated device on the latch node saw 2.9 V gate-drain.** Fix: removed; the latch is
   toggled only through the coupling capacitor. Run: scratch `c1`.
10. **cmfb_sc stand-in transient stopped with "Timestep too small".** Fix in the scratch bench
    only: method = gear, 0.2 ns edges. Run: scratch `cm_tt`.
11. **cmfb_sc left a 5 mV CM offset (1/2 um gates, Cs 37 fF), then 1.6-1.8 mV.** Cause: charge
    left on Cs by its gates each cycle. Fix: PMOS widened to cancel the NMOS charge. Run:
    scratch `cm_vA`-`cm_vD` on a stand-in amplifier.

## th_core, phase generator and benches

12. **The loop bench's operating point fell back to a transient op** (gmin and source stepping
    failed; "Transient op finished"), and its checks printed the input CM 17.8 mV off vcmi and the
    output CM 39.5 mV off VCM, so no pm_deg was printed. Cause: the OTA inputs had 1 GH paths to
    vcmi only, so the 110 dB OTA ran open-loop at DC; the 1 GH inductors kept the transient op
    from settling. Fix: each input's DC path is 1 GH from the output that feeds it through Cs,
    in series with V(vcmi) - V(vcm) (the ac bench's path of design review O1), and nodesets of
    the outputs at VCM: the op converges by gmin stepping, CM errors 0.01 mV. Run: `loop` at tt.
13. **The noise bench aborted ("ac input not found").** Cause: its input source had no AC value.
    Fix: `dc 0 ac 1`. Run: `noise` at tt.
14. **settle_cu0 stopped with "unknown subckt ota_main".** Cause: signoff puts a cell's netlist in
    only when the deck instances it, and the C_U = 0 variant instances ota_main, not ota_core.
    Fix: the variant's include reads ota_main, boost_n and boost_p itself. Run: `settle_cu0` at tt.
15. **The steps bench wrote one file, `steps_`, for all five steps.** Cause: ngspice reads
    `steps_$a.dat` as the variable `a.dat`. Fix: `steps_{$a}.dat`. Run: `steps` at tt.
16. **The settle bench printed no figure: output CM -1.34 mV off VCM (limit 1 mV), drifting.**
    Cause: cmfb_sc converges at Cc/(Cc + Cs) = 0.8 a cycle to a steady CM of -4.5 mV at tt,
    set by the charge its switches leave on Cs and on vcmfb (the bias reference vb_cmref sits
    within 0.5 mV of the tail's need). Fix: Cs = Cc = 200 fF (Cs loads the outputs only in
    track), which halves the error each cycle and divides the gates' charge by four (-1.9 mV),
    and the vcmfb/vbref-side PMOS narrowed from 2.5 to 1.05 um so its charge cancels the
    NMOS's at vcmfb = 0.69 V (+0.34 mV at 0.84 um, -0.27 mV at 1.26 um): CM error -0.31 mV
    before the measured hold, settle_ns printed. Runs: `settle` at tt; scratch
    `build/work/me/cm` (20-frame warm-up, tt). Still open at the corners: the sign-off run
    gives 1.72 mV at ss_cold and -3.52 mV at ff_hot (the gates' charge balance moves with
    vcmfb, 0.62-0.76 V), and up to 12 mV under mismatch (the bias mirrors against the loads and
    tail, 1:1 through the SC CMFB). Cs = 400 fF gave 1.47 and -2.90 mV (`settle --out
    build/v400_*` at ss_cold, ff_hot) and was not kept: its p2 charge through two gates is too
    slow at ss_cold.
17. **The phase generator's bench did not compile under Icarus 12** ("Cannot return from tasks").
    Fix: the task body is wrapped in an if. Run: `PATH=/usr/bin:/bin bash benches/logic.sh`.
18. **A missing th_clkgen.vvp fails silently in d_cosim**: ivlng prints "Unable to open input
    file", the transient runs with every phase at 0 and ngspice exits 0. Fix: the sfdr deck
    measures rst's fall and prints it as a figure, so a failed compile fails a measure and voids
    the run. Run: scratch `proof.sp` (build/work/C).
19. **"Timestep too small" at 481 ns with a 10 ps step**, with a PWL clock and a static sky130
    buffer, with or without d_cosim. Fix: a maximum step not commensurate with the clock edges
    (the sfdr deck uses 0.097 ns). Run: scratch `tr_e.sp` (build/work/C).
20. **settle_2n (12 warm-up frames) stopped with "Timestep too small" at 2.9 us** (trouble with
    the input source's branch), where the same deck with 6 frames ran. Cause: not traced to a
    circuit event; the 0.1 ns maximum step falls on the phase sources' edges (6.25 ns ticks).
    Fix: a 0.097 ns maximum step in every settle-family deck (settle 29.185 ns either way).
    Also: the input sign no longer toggles during the measured hold (it did, through the off
    sampling switches). Run: `settle_2n` at tt.
21. **Hold noise 3-4x over its budget (P_hold 6.8e-8 V2 at 125 C, snr 63.5 dB).** Cause: the
    main pair's kT/C-like term with C_Leff about 1.3 pF (effective gamma about 2.1 at 125 C,
    flicker from 1 kHz), and the folded-cascode boosters' noise factor (fold sources and loads
    of larger gm than their inputs) reaching the output through xn, xp and 2 C_U. Fix (partial):
    0.8 pF MIM from each OTA output to vss (C_Leff about 2.1 pF): P_hold 3.6e-8 V2, snr 65.7 dB,
    still under 67 dB (pending). Cost: f_u from 140 to 88 MHz, settle at tt from 19.6 to 29.2 ns.
    Run: `noise` at tt (125 C); per-device breakdown in scratch `build/work/A2/nz.sp`.
22. **boost_p loop PM 65 deg, under the 70 deg row.** Cause: the loop crossed near the fold-node
    pole. Fix: boost_p input pair 11 to 4 um (g_ma1 0.57 to 0.38 mS), its C_U 0.2 to 0.3 pF;
    boost_n input 30 to 16 um: pm_p 76.5, pm_n 76.5 deg at tt. Cost: the boost_p doublet
    estimate falls to about 1.0 f_u, outside the 1.4-3 f_u window (pending with G(s)). Run:
    `boost` at tt and ss_hot.
23. **A 0.8 pF capacitor bridging outp and outn gave a non-monotonic open-loop gain (f_u 37.8 MHz
    at the outputs' VCM, about 100 MHz parked at +/-0.3 V).** Cause not found; grounded
    capacitors used instead. Run: `ac` at tt (scratch `v_c5`, build/work/A2).
24. **The switches bench measured the CMFB's vcmfb/vbref-side gate at 0.42/2.5 um after cmfb_sc
    had moved to 0.42/1.05 um.** Cause: the bench carries its own copy of each switch size. Fix:
    the bench at 1.05 um (ron_cmfb_ref_max_ohm 8425 ohm at tt). Found by reading the change.
25. **The noise deck's operating point failed (gmin and source stepping, then "Transient op
    failed") once benches/hold_dc.inc instanced th_sw in place of its flat copy of the same
    devices.** Cause: the deck's two OTA copies converge only by source stepping, and the
    noise analysis's own operating point is found afresh; the device order alone decided it
    (nodesets of gn, gp and vcmfb made it worse). Fix: the flat copy kept, its sizes held
    equal to th_sw and th_flip by tests/test_netlists.py; the convergence margin itself is
    open (pending noise_op). Run: `noise` at tt (scratch build/work/me/nz).

## G(s), the impedance level, the corners and the drawn core

26. **The noise deck's operating point failed again, now with one OTA a deck, at ss_hot** (the
    first op converged only by source stepping; the noise analysis's own op then fell back to a
    transient op). Cause: not traced; no node moves more than 1 mV between rshunt 1e9 and 1e11,
    so no node floats. Fix: `.option rshunt=1e11` in both noise decks (gmin stepping then
    converges at every corner at 125 C; no node more than 12 uV from the source-stepped point);
    1e12 still fails. Run: `signoff sim signoff/th.toml noise --corner ss_hot --schematic`.
27. **The loop bench found no operating point at twice the impedance level** (gmin and source
    stepping failed; the transient op left the output CM 144 mV off VCM). Cause: the hold
    environment's DC CM servo at a gain of 100 on top of the OTA's doubled CM gain, from zero
    bias. Fix: servo gain 30 (CM error 0.01 mV at tt) and nodesets at the ac bench's tt levels.
    Run: `signoff sim signoff/th.toml loop --corner tt --schematic`.
28. **gain_db and both booster PMs printed nothing at ff_hot.** Cause: the ac and boost posts
    voided a run when any saturation margin was negative. Fix: the margins are figures of their
    own; only a void operating point (the DC servo not holding, a failed measure) withholds.
    Run: `ac` and `boost` at ff_hot.
29. **boost_n's own-loop doublet missing at ss_cold.** Cause: the fit of T_null (a difference of
    two runs) cannot reach 1e-3 over 10-20 GHz, where it carries about 1 % numerical error.
    Fix: the loop fits stop at 10 GHz; a failed fit drops only its own figures. Run: `boost` at
    ss_cold.
30. **boost_p's doublet missing from the ac fit.** Cause: at a tolerance of 1e-4 an order-5 fit
    met the tolerance without that nearly cancelled pair (gamma 1.016). Fix: tolerance 1e-6.
    Run: `make gs CORNER=tt`.
31. **Booster devices out of saturation at ff_hot** (boost_n input -25 mV, CM sense -110 mV;
    boost_p PMOS cascode -84 mV). Cause: at ff 125 C the low-Vt devices' |Vgs| falls to
    0.15-0.25 V; boost_n's fold node sat at vref_n (its cascodes at the replica's density) and
    the CM sense pair's drains on a narrow diode. Fix for boost_n: cascodes at 3x the replica's
    density (fold node about 60 mV under vref_n), narrow sense devices, wide diodes: margin
    42 mV at ff_hot. boost_p: not fixed (three attempts in `signoff/pending`). Run: `ac` at
    ff_hot (schematic).
32. **boost_p's tail cascode 34 mV out of saturation at ss_hot** after its input pair went to
    2.5 um. Fix: the input pair back to 4 um and low Vt (its Vgs about 0.1 V lower): margin
    84 mV. Run: `ac` at ss_hot.
33. **Settling with C_U stays slower than without (33.7 against 26.7 ns at tt).** Cause: while
    the main OTA slews, the side whose input device is off has its cascode cut off by boost_n
    (gn_p down to 0.44 V), and both xn nodes' common mode rises 0.15-0.25 V; when slewing ends,
    xn falls to 0.1 V (input pair in triode) until boost_n's output recovers, and the output
    overshoots by 85-110 mV. C_U slows that recovery (it loads gn and couples xn's fall onto
    it). Fix (partial): boost_n's CM control at half the fold current: 30.5 ns at tt. Attempts
    that did not close the gap are listed in `signoff/pending`. Run: a three-frame copy of the
    settle deck with gn, gp, xn, xp saved (scratch), at tt.
34. **The steps bench withheld the 800 mV step (output CM moving 11.6 uV between like holds)**
    while the settle bench, the same circuit and stimulus, moved 2.4 uV. Cause: the steps deck
    resets the circuit before each step, and the hold-to-hold CM then jittered by about 5 uV:
    the `option reltol=1e-5` set before the loop did not hold after the reset. Fix: the option
    set again after every reset (steps, settle_2n). Run: `steps` at tt.
35. **Undrawn cells stopped every bench once ota_core had its layout key ("bias has no
    layout").** Cause: `parasitics = "c"` in `[library]` applies to every cell. Fix: the undrawn
    cells get `layout = ""` and `parasitics = ""`. Run: `signoff sim signoff/th.toml ac`.
36. **The ac, boost and loop posts found no inner node on the extracted core** ("node
    xo.xmain.tail was not written"). Cause: the extraction joins the inner path with '_'
    (xo.xmain_tail). Fix: python/opcheck.py looks a node up under both names. Run: `ac` at tt
    on the extracted core.
37. **`make layout` stopped with KeyError 'xmain.xcon'** after the output MIM became four units
    a side; LVS had failed on the stale GDS (nfet_01v8_lvt 4 against 6). Fix: the placement table
    lists the eight units as a grid; CI draws before it signs off. Run: `make layout`.
38. **The extracted core's gain at ff_hot is 1.1 dB under the schematic's (82.9 against 84.0
    dB).** Cause: not capacitance or resistance (the extraction is C only; removing its
    capacitors leaves 82.83 dB): the schematic written with each multi-finger device as
    single fingers (as Magic extracts it) gives 82.84 dB too; boost_p alone accounts for 1.0 dB,
    its PMOS cascodes being at the edge of saturation there. Fix: open (pending). Run:
    `signoff sim signoff/ota_core.toml core_ac --corner ff_hot`.
39. **The O2 comparison deck (the settle transient with both DC environments in one netlist)
    never started its transient** ("Timestep too small" at the first point). Cause: the
    DC-only environments (1 GH paths, 1 F holds) in the same matrix as the transient. Fix: not
    yet; the comparison needs separate runs (pending). Run: scratch, at tt.
40. **A settle run on the extracted core took four times the schematic's time** (about 8 CPU
    minutes against 2 for 4.8 us), which put CI near 100 minutes. Cause: Magic extracts every
    finger and every m copy as a device of its own: 422 MOS instances against the schematic's
    51 distinct devices. Fix: layout/merge_fingers.py writes parallel fingers (same model, gate,
    bulk, drain-source pair, w and l) back as m copies with their junction areas summed; the
    capacitance is untouched; th.toml simulates that file (`make extract`). The merged netlist
    gives the same figures (ac at tt: gain 107.16 dB, f_u 83.456 MHz either way; settle 34.046
    against 34.047 ns). Run: `settle` at tt on the extracted core, both netlists.
41. **`make extract` stopped: "there is no file build/extracted/ota_core_sim.spice"**. Cause: the
    extraction was asked of signoff/th.toml, which names that file as ota_core's netlist before
    it exists. Fix: the extraction is taken from signoff/ota_core.toml (the core's own
    configuration). Run: `bash .ci/run` on a clean clone.
42. **Most mismatch samples printed no settle figure (output CM moving 10-45 uV between like
    holds after 14 frames).** Cause: a sample's output CM starts up to 70 mV off VCM after the
    reset and the SC CMFB halves its error about once a frame. Fix: 20 warm-up frames in every
    settle-family deck (settle in 30 of 30 samples). Run: `signoff sim signoff/th.toml settle
    --corner tt --samples 30`.
43. **sfdr printed no figure at any corner ("the output CM still moves 120-260 uV over the
    record").** Cause: the warm-up test compared the mean CM of the record's first and last 16
    samples, while the CM at the sampling instants follows the signal (about 0.1 mV at full
    scale), and those 16-sample windows cover different phases. Fix: the test compares the
    record's halves, which hold the same |vod| values sample by sample (31 cycles in 64
    samples): 0.5 uV at tt. Run: `sfdr` at tt.
44. **The phase generator's port buffers were delay cells** (buffer_ports put
    clkdlybuf4s15_1 on every port: 0.64 ns and a 0.34 ns slew on each output at the slow
    corner, 0.39 ns of setup slack left). Cause: the flow's default choice of port buffer. Fix:
    `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4` in flow/config.mk (setup slack at
    slow 0.65 ns). Run: the flow in a scratch folder (`make -f $FLOW_HOME/Makefile
    DESIGN_CONFIG=flow/config.mk`), then flow/sta_corner.tcl at slow.
45. **The gate-level run of the synthesised netlist printed failures = 1** ("reset state at a
    clk step while rst_n is low", 0.8 ns after rst_n fell, where the netlist's reset takes
    2 ns). Cause: the self-checking bench assumed outputs that change in the instant of their
    edge. Fix: the bench takes TSAMPLE, TOUT and TASYNC as parameters (the RTL keeps the old
    instants; benches/gatelevel.sh sets 3, 2 and 2.5 ns for the kit's unit-delay models). Run:
    `bash benches/gatelevel.sh` on the flow's 1_2_yosys.v.
46. **The flow bench's figure reader took "INF" for a slack.** Cause: a float parse of the
    report line. Fix: a non-finite figure, or a slack over 100 ns (no path timed), is an error
    and the bench exits non-zero. Run: `python3 -m pytest tests/test_flow_benches.py`.
47. **The Bode plot refused every corner but tt** ("at ff, not ff_hot"). Cause: python/plot_gs.py
    compared the deck's process name with the corner's name. Fix: it compares process, VDD and
    temperature. Run: `signoff sim signoff/th.toml ac --corner ff_hot`, then plot_gs.py.
48. **The model's loop-gain fit from 100 kHz gave spurious pole-zero pairs** (stalled near 3e-3,
    or met 1e-4 only with pairs cancelling at 19 and 131 MHz; the 10-digit records failed the
    1e-4 tolerance outright). Cause: the loop's near-integrator below 1 MHz against a fit
    weighted over six decades. Fix: T(s) is fitted from 1 MHz to 2 GHz (order 5, 3e-4 at tt); the
    held value takes its gain from the ac bench. Run: the model bench at tt (`signoff sim
    signoff/th.toml model --corner tt`), first version.
49. **The model bench's block decks failed on the extracted core** ("no such vector
    xo.xbn.cmc"). Cause: signoff renames inner nets to the extraction's flat names only in its
    own decks, not in a command's. Fix: python/model_bench.py renames them itself when the
    netlist holds ota_core as an extraction. Run: the model bench at tt.
50. **The model's long records took over 10 minutes in Icarus** at 1 ns output steps. Cause:
    the booster-recovery convolution summed every bin at every step. Fix: past its last bin the
    recovery is a modal sum; the tone records update every 4 ns (25 s a record). Run: the model
    bench at tt.
51. **A sharp slew-to-linear hand-over gave settle_err_pct 1.74 % but a 1020-unit waveform gap.**
    Cause: the input pair's current does not switch from full to linear at one error. Fix: the
    tanh law of the differential pair, with a closed form for the error, until |e| = E_lin/2
    (0.86 %); a release at half the pair's current was tried and not kept (7.2 %, gap 736). Run:
    the model bench at tt.
52. **A waveform gap measured from the 10 % point would have missed the doublet fault** (704
    units nominal against 754 with the doublets dropped: the large-signal overshoot's timing
    dominates it). Fix: the gap window opens at the transistor's last exit from 1 % of the step.
    Run: the model bench at tt, nominal and under tests/faults/model_no_doublet.patch.
53. **The first CM error amplifier left +1.66 mV of output CM at tt.** Symptom: the hold's CM
    +1.66 mV, converged (settle timing with 6 warm-up frames, s, sr and vcmfb written; `signoff
    sim` at tt, extracted core). Cause: s's and sr's sampling gates (0.84/2.52 um, PMOS three
    times the NMOS) opened on p1e: sr, on the ideal vcm, kept +1.45 mV of their charge, s, still
    joined to the outputs, +0.13 mV. Fix: wp = wn for those gates (+0.31 mV at tt, but ss_cold
    +1.16, ss_hot +2.92 mV), then bottom-plate sampling: the Cc plates leave vcm on p1e, s leaves
    the outputs 6.25 ns later on p1, and sr gets a twin plate on the same phases (tt +0.03,
    ss_cold +1.08, ss_hot +2.55, ff_cold +0.48, ff_hot +0.20 mV; same deck at each corner).
54. **Twice the amplifier's tail alone lowered the CM loop's margin and widened the CM error**
    (PM 62 / 64 / 66 deg at tt / ss_hot / ss_cold, cm_loop; hold CM +1.00, -3.45, -2.74 mV, the
    settle timing of entry 53). Cause: the PI zero (gm / 2 Cp) moved towards the crossover. Not
    kept alone; kept with Cp doubled (entry 56).
55. **model_gap_800mv rose from 22.2 to 33.6 units with the CM amplifier** (the model bench at
    tt). Cause: the hold's output CM, kicked about -35 mV by the flip, came back more slowly
    (+9.0 mV 25 ns after p2, +0.8 mV with the passive CMFB; settle bench at tt, both designs);
    the model has no CM path, so the transistor's CM-to-differential share shows as gap.
    Tried: Cp 300 fF (gap 23.8, but the hold CM +0.59 mV at tt, its integral tail slower), the
    amplifier's tail halved (gap 34.4, CM +0.95 mV). Fix: entry 56.
56. **The CM loop's track phase had less margin than its hold.** Symptom: CM errors of -6.7 to
    +2.2 mV at the ss corners, different for every sizing tried (tail 4x; PMOS mirror 8 um; pair
    16 um; settle and cm_loop at tt, ss_cold, ss_hot). Cause: in the track s is on the outputs
    through its gates, and the OTA's inputs sit on vcmi: the loop broken at vcmfb holds right-
    half-plane poles below 1 MHz, and its margin was 54.9 deg at ff_hot with Cp 200 fF
    (cm_loop_track, a bench added for it). Fix: Cp 400 fF a side with the amplifier's tail at
    6.8 uA: PM 77-82 deg in the hold, 65-77 deg in the track, model_gap_800mv 18.6 at tt; the
    hold CM still +1.44 (ss_cold) and +1.53 mV (ss_hot): the track's CM still moves about
    0.1 mV/ns at its end there (pending th:spec:cm). Runs: `signoff sim signoff/th.toml settle
    cm_loop cm_loop_track model --corner ...`.
57. **The C_U-reversal fault patch stopped applying** after comment lines were moved in
    ip/ota_core.sp. Cause: its hunk had no context lines and a fixed line number. Fix: the patch
    is written with `diff -u` (three lines of context). Run: `git apply --check` on every patch
    in tests/faults/.
58. **Each sfdr run took over 25 minutes of one core** on a clean-clone CI machine (the
    issue's run of 9cab351). Cause: 78 frames (14 warm-up, 64 holds) at a 0.097 ns step, and a
    second deck (sfdr_2n) of 92 frames for the warm-up check. Fix: one deck of 48 frames at a
    0.247 ns step, with 32-hold records after N = 8 and 2N = 16 frames (sfdr_2n_agree from the
    same run): 230 s at tt here (`signoff sim signoff/th.toml sfdr --corner tt`); the 64-hold,
    0.097 ns record is `make sfdr-long` (490 s here), recorded in the Sweeps record.
