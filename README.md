# th: gain-boosted flip-around track-and-hold (sky130, 1.8 V)

A fully differential flip-around track-and-hold for the 12-bit, 5 MS/s converter input of an
industrial and automotive sensor-interface chip, on SKY130 1.8 V devices (sky130A): Cs = 1 pF
a side, a 1 pF load a side, 1.2 Vpp differential full scale, VCM = 0.9 V, VDD 1.7-1.9 V,
-40 to 125 C. Its OTA is a telescopic cascode whose NMOS and PMOS cascodes are gain-boosted by
two folded-cascode boosters, each with cross-coupled cap_mim_m3_1 capacitors C_U across its
inputs that tame the booster's pole-zero doublet (Joshi, Shrimali and Sharma, "Systematic
design approach for a gain boosted telescopic OTA with cross-coupled capacitor", sections 3
and 4). Its output common mode is held by a CM loop with an error amplifier whose offset is
sampled out each frame (`cmfb_sc`). The OTA (`ota_core`) is a block of its own, for the 1.5-bit
pipeline MDAC that follows.

```
            p1 (sw_boot)             p2 (sw_boot, flip)
 inp ──[sw_boot]──┬── Cs_p 1p ──┬─────────────────┐
                  └──[sw_boot]──┼─── outp ◄───────┤
                                │ xin_n      ┌──────────── ota_core ───────────┐
                 p1e ─[sw_boot]─┤ (top plate)│ ota_main  NMOS in, telescopic   │
                 vcmi           ├───────────►│ boost_n   PMOS-in FC, NMOS casc │──► outp ─┬─ CL 1p
                 p1e ─[sw_boot]─┤            │ boost_p   NMOS-in FC, PMOS casc │──► outn ─┼─ CL 1p
 inn ──[sw_boot]── Cs_n 1p ─────┘ xin_p      │ cu_pair×2 C_U, MIM, cross-coupl.│          │
                  (mirror of the p side)     └────────────▲────────────────────┘ [sw_boot p1] reset
                                                vcmfb ────┘◄── cmfb_sc (p1, p1e, p2, rst) ◄── outp, outn, vcm
 iref ─► bias ─► every bias voltage, vcmi (input-pair replica) and the xn, xp references
 clk, rst_n ─► th_clkgen (rtl) ─► p1, p1e, p2, rst ─► phase drivers in th_core
```

## Results

Figures of CI's sign-off run (`bash .ci/run`, that is `signoff run signoff/th.toml -j 8` after
`make extract`) on a clean clone of 6f99cc9, 2026-12-25: 17.0 minutes on 8 cores with the
datasheet, 101.1 core-minutes of simulation (on 2 cores its runs take about 51 minutes); every
row on the extracted ota_core (Magic's extraction, capacitance, its parallel fingers merged into
m copies by `layout/merge_fingers.py`), the other cells (cmfb_sc, bias, sw_boot) as schematics
with the wire loads of `benches/wires.inc`. Corners: tt 1.8 V 27 C; ss_cold 1.7 V -40 C; ss_hot
1.7 V 125 C; ff_cold 1.9 V -40 C; ff_hot 1.9 V 125 C; the snr rows at 125 C at each. Missed rows
stand in `signoff/pending` with their figures and attempts. The datasheet,
[docs/datasheet.md](docs/datasheet.md), holds every row at every corner with its schematic
column at tt, the main curves and the sign-off's time by bench, corner and sample; `make
datasheet` writes it from a sign-off run.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| settle, 0.01 % of a 0.8 V step (<= 80 ns) | 35.41 | 35.46 | 36.29 | 30.80 | 38.77 | met |
| settle_mismatch, 30 samples at tt (<= 80 ns) | 33.08-37.87 | | | | | met (30 of 30) |
| gain (>= 80 dB) | 107.2 | 109.9 | 103.4 | 108.8 | 82.9 | met |
| pm_main (>= 60 deg) | 86.6 | 87.4 | 86.9 | 86.3 | 85.9 | met |
| pm_boost_n (>= 70 deg) | 73.7 | 73.1 | 73.8 | 73.2 | 74.7 | met |
| pm_boost_p (>= 70 deg) | 73.2 | 74.2 | 74.6 | 71.9 | 77.0 | met |
| sfdr, 1.2 Vpp at 15/32 fs, 32 holds (>= 70 dB) | 105.9 | 104.6 | 106.5 | 105.5 | 105.2 | met |
| snr at 125 C, estimate (>= 67 dB) | 67.88 | 68.03 | 68.03 | 67.76 | 67.76 | met |
| power at tt (<= 2.5 mW) | 1.99 | | | | | met |
| model_settle, model against transistors, 0.8 V step (<= 10 %) | 0.33 | | | | | met |
| stretch: sfdr (>= 78 dB at tt) | 105.9 | | | | | met |
| stretch: settle (<= 50 ns at tt) | 35.41 | | | | | met |
| reported: settle_cu0 (ns), C_U = 0, schematic ota_core | 28.61 | 28.85 | 37.19 | 23.68 | 26.15 | reported |
| reported: offset sigma, 30 samples (mV) | 1.53 | | | | | reported |
| reported: area of the drawn ota_core | 17173 um2 (175.68 x 97.75 um) | | | | | reported |
| own: doublet_ratio_n, f_zd/f_u (1.4-3) | 1.77 | 1.90 | 1.81 | 1.79 | 1.57 | met |
| own: doublet_ratio_p, f_zd/f_u (1.4-3) | 1.87 | 1.72 | 1.68 | 2.16 | 1.74 | met |
| own: cm, output CM error, final-value window (+/-1 mV) | 0.19 | 1.35 | 1.41 | 0.22 | 0.21 | pending |
| own: cm_hold, output CM error 87.5 ns after p2 (+/-1 mV) | 0.19 | 1.37 | 1.39 | 0.22 | 0.23 | pending |
| own: cm_mismatch, 30 samples (+/-1 mV) | -0.12 to 0.60 | | | | | met (30 of 30) |
| own: cm_pm / cm_pm_track, CM loop in the hold / track (>= 60 deg) | 79.2 / 69.1 | 81.8 / 76.8 | 79.3 / 72.9 | 79.4 / 65.1 | 77.3 / 65.1 | met |
| own: margin_main / margin_bn / margin_bp (>= 40 mV) | 68 / 62 / 82 | 62 / 41 / 62 | 71 / 67 / 81 | 55 / 55 / 74 | 70 / 45 / -89 | boost_p at ff_hot pending |
| own: recovery_800mv, booster recovery / slewing (<= 1) | 3.75 | 3.53 | 2.35 | 4.07 | 3.01 | pending |
| own: sw_stress, sw_boot (<= 1.95 V) | 2.23 | 2.23 | 2.20 | 2.29 | 2.27 | pending |
| own: step_50mv / 200mv / 600mv (<= 80 ns) | 17.9 / 22.2 / 27.9 | 17.6 / 21.7 / 28.2 | 23.2 / 28.5 / 29.1 | 14.3 / 17.8 / 24.9 | 19.5 / 24.0 / 30.2 | met |
| own: settle_2n (16 frames, 500 ns hold, 0.097 ns step) and its agreement with settle (<= 0.5 ns) | 35.43, 0.014 | 35.49, 0.033 | | | | met |
| own: sfdr_2n_agree, 32 holds after 8 against after 16 frames (<= 0.5 dB) | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 | met |
| own: ron_sampling / ron_flip (<= 400 / 3000 ohm) | 118 / 319 | 116 / 317 | 182 / 516 | 63 / 212 | 159 / 428 | met |
| own: snr_cu0 at 125 C (reported) | 68.37 | 68.51 | 68.51 | 68.22 | 68.22 | reported |
| own: logic_failures (= 0, once) | 0 | | | | | met |
| own: model_settle_050mv, 50 mV step (<= 10 %) | 4.05 | | | | | met |
| own: model_gap_800mv / model_gap_050mv, waveform gap over the linear tail in 80 uV units (<= 25 / 1.5625) | 19.00 / 1.10 | | | | | met |
| reported: the model's long records, 4096 samples: sfdr / snr near Nyquist; at 123 kHz (dB) | 93.2 / 69.12; 93.0 / 69.07 | | | | | reported |
| own: th_clkgen hardened, setup / hold slack at the flow's slow and fast corners (>= 0 ns, once) | slow 0.649 / 0.652, fast 1.790 / 0.164 | | | | | met |
| own: th_clkgen DRC violations, STA issues (= 0); gate-level failures, synthesised / final (= 0); cells | 0, 0; 0 / 0; 42 | | | | | met |

Every fault of `signoff/th.toml` (six, among them the CM loop without its proportional path,
tests/faults/cmfb_no_cp.patch, on cm_pm) was caught in the same run.

The drawn core alone (`signoff run signoff/ota_core.toml` in the same CI run): DRC clean in
Magic and in KLayout's deck, LVS clean in netgen, extraction, its layout fault caught;
core_gain_tt met, core_gain_ff_hot 82.86 dB against the architecture's 83 dB (pending).

Schematic beside extraction at tt (`signoff sim signoff/th.toml BENCH --corner tt --schematic`
against the sign-off run):

| figure at tt | schematic | extracted |
|---|---|---|
| settle (ns) | 33.30 | 35.41 |
| gain (dB) | 107.18 | 107.16 |
| f_u, ac bench (MHz) | 86.6 | 83.5 |
| pm_main (deg) | 87.0 | 86.6 |
| pm_boost_n / pm_boost_p (deg) | 73.6 / 74.1 | 73.7 / 73.2 |
| doublet_ratio_n / doublet_ratio_p | 1.92 / 1.88 | 1.77 / 1.87 |
| snr at 125 C (dB) | 67.86 | 67.88 |
| recovery_800mv | 3.19 | 3.75 |
| cm (mV) | 0.20 | 0.19 |
| cm_pm (deg) | 80.2 | 79.2 |

settle_cu0 has no drawn variant: it is the schematic figure in both columns' comparisons.

The model (`rtl/th_model.sv`, bench `model` at tt) takes every parameter from its own runs of
the block decks: the loop bench's T(s) fitted and its closed-loop modes (the roots of 1 + T,
with boost_n's doublet), the ac bench's gain at VCM and at +/-0.3 V, an open-loop run of
ota_core for the slew rate (60.9 V/us) and, from the same run's release, the boosters' recovery,
a flip-switch deck for the switch's turn-on, and the noise bench. It settles the 0.8 V step in
35.53 ns against the transistors' 35.41 ns, the 50 mV step in 17.21 against 17.93 ns. Its long
records' SNR (69.12 and 69.07 dB) agrees with the noise bench's estimate at tt (69.14 dB), which
checks the model's noise code, not the circuit; its SFDR is noise-limited (its one static
nonlinearity is the gain's fall at +/-0.3 V). The gap rows' window and limits were set after the
nominal and the doublet-fault figures were seen (docs/review.md, V5).

The phase generator is hardened by the stock OpenROAD flow on the kit's hd cells (`flow/`, bench
`flow`): its timing is judged at ss 1.60 V 100 C and ff 1.95 V -40 C, the kit's nearest views
outside 1.7-1.9 V; the kit has no 125 C view of these cells, so 100-125 C is not timed (setup
slack at the slow view 0.65 ns of 6.25 ns).

Settling with C_U against without (settle against settle_cu0, same run): C_U costs 6.8 ns at
tt; the boosters' recovery after slewing, not the doublet, sets it (`signoff/pending`,
review_b4_cu, and `docs/failures.md`, entry 33).

![settle at tt](docs/settle_tt.png)

The settle bench's record at tt of the sign-off run (`make datasheet`: `python3
python/plot_settle.py build/signoff/th/spec/settle/tt/settle.dat docs/settle_tt.png ...`, with
matplotlib from `requirements-plot.txt`): the outputs sit shorted at 0 V in each track, the
sign of the held step alternates through the 8 warm-up frames, and the measured hold settles
to 0.01 % in 35.41 ns.

![G(s) against ngspice at tt](docs/gs_tt.png)

G(s) (python/gs.py, the reference paper's open-loop model with C_U a parameter, fed by the
schematic's operating point through `make gs`) against the ac bench's response at tt
(the plot: the sign-off run's ac bench on the extracted core at tt, drawn by `python3
python/plot_gs.py` in `make datasheet`): they agree in gain and phase to about 500 MHz. C_U is sized with G(s):
boost_n n = 1.0 (231 fF), boost_p n = 1.8 (400 fF), for the doublet at 1.75-1.8 f_u at tt.

![the drawn ota_core](docs/ota_core_layout.png)

The drawn ota_core (`make layout`: layout/ota_core.py with gdstk, sizes read from ip/,
placement from layout/ota_core_place.toml; drawn by `python3 layout/plot_ota_core.py`).

Hold noise by contributor at ff_hot, 125 C (`signoff sim signoff/th.toml noise --corner ff_hot
--schematic`, in `make datasheet` of the same CI run): P_hold 1.70e-8 V2 beside the sampled
1.33e-8 V2 (2 kT/Cs (1 + Cp/Cs), Cp 214 fF), snr 67.73 dB. Of P_hold: main pair 7.94e-9 (47 %),
main loads and cascodes 3.18e-9 (19 %), boost_p 2.45e-9 (14 %), boost_n 2.18e-9 (13 %), switches
1.20e-9 (7 %, nearly all the two flip switches), cmfb_sc 7.6e-11 (0.4 %, its error amplifier),
bias and the main tail under 1e-14; flicker 1.96e-9 of the total. On the extracted core at ff_hot
the CM amplifier's share was read against 9cab351's passive CMFB (`signoff sim signoff/th.toml
noise --corner ff_hot`, both): P_hold 1.6556e-8 against 1.7144e-8 V2, snr 67.76 against 67.67
dB (Cp's 400 fF a side load the outputs more). With C_U left out the snr_cu0 row gives 68.22 dB
at ff_hot (CI's run), against snr 67.76 dB.

## Commands

Set up and run the sign-off (installs what it uses, runs the tests, draws and extracts
ota_core, runs both sign-offs at every corner, writes the datasheet, and prints the pending
list; 17.0 minutes on 8 cores, 101.1 core-minutes of simulation, in CI's run of 6f99cc9; it
prints each stage's time and the sign-off's core-minutes):

    bash .ci/run

Run the tests (installs numpy, scipy, pytest and gdstk from requirements.txt, then the
known-answer tests of the FFT, settling, G(s) and fit code and the netlist checks):

    make test

While designing: one bench at one corner, `signoff sim signoff/th.toml BENCH --corner tt`
(`--schematic` for the schematic ota_core; `make BENCH CORNER=tt`); the drawn core, `make
layout` and `make extract`; G(s) from an operating point beside both benches' doublets, `make
gs CORNER=tt`; the gm/ID tables, `make tables`; the datasheet and its plots from the last
sign-off run, `make datasheet`; the longer runs behind the benches' warm-up and record length
(the warm-up at every corner and over 30 samples, the sfdr record against 64 holds at a 0.097 ns
step), `make sweeps`, which writes [docs/sweeps.md](docs/sweeps.md) (about 40 core-minutes;
not part of CI).

## Sign-off

The project needs `signoff`, the sign-off tool installed on every machine (not part of this
repository): `signoff run signoff/th.toml` holds the design to the specification's limits,
which stand locked in `signoff/th.limits.toml` (a copy of the lock, never edited here), and
`signoff run signoff/ota_core.toml` holds the drawn core to DRC, LVS, extraction and its own
rows. Each run's last line decides: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item
is listed in `signoff/pending`, with its figure and reason; it is not a sign-off.

## Layout of the repository

| where | what |
|---|---|
| `ip/` | one block a file: ota_main, boost_n, boost_p, cu_pair, ota_core, bias, cmfb_sc, sw_boot, th_core |
| `rtl/th_clkgen.sv` | the phase generator (synthesisable SystemVerilog); its bench `tests/tb_th_clkgen.sv` |
| `rtl/th_model.sv` | the real-number model of th_core (Icarus); its bench `tests/tb_th_model.sv`, driven by `python/model_bench.py` |
| `flow/` | th_clkgen through OpenROAD-flow-scripts on sky130hd: config.mk, the SDC, the post-tree repair and the per-corner STA scripts |
| `benches/` | plain ngspice decks, one a bench, and their includes |
| `python/` | gm/ID sweeps, settling and spectrum code, G(s) (`gs.py`, `gs_op.py`) and the rational fit (`pzfit.py`), the benches' post scripts and their operating-point checks (`opcheck.py`) |
| `tables/` | gm/ID tables (generated by `python/gmid.py`) and threshold tables (by `python/opcheck.py vth-tables`); each file's first line names its command |
| `tests/` | pytest known-answer tests; `tests/cases/` their synthetic inputs and generators, `tests/fixtures/` the reference paper's worked example, `tests/faults/` the planted faults (patches) |
| `layout/` | the drawn ota_core: `ota_core.py` (gdstk) and its placement table, `merge_fingers.py` (the extraction's fingers as m copies, for simulation), the layout plot |
| `signoff/` | the sign-off configurations `th.toml` and `ota_core.toml`, the locked limits, the pending list; `sweeps.toml`, the longer runs of `make sweeps` |
| `docs/` | `datasheet.md` (generated by `python/datasheet.py`), `design_notes.md` (block notes, copied into the datasheet), `sweeps.md` (generated by `python/sweeps_md.py`, `make sweeps`), `failures.md` (design failures met), `review.md` (design-review findings, the second review's cases, and their runs), plots |
