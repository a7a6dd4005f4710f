# th: gain-boosted flip-around track-and-hold (sky130, 1.8 V)

A fully differential flip-around track-and-hold for the 12-bit, 5 MS/s converter input of an
industrial and automotive sensor-interface chip, on SKY130 1.8 V devices (sky130A): Cs = 1 pF
a side, a 1 pF load a side, 1.2 Vpp differential full scale, VCM = 0.9 V, VDD 1.7-1.9 V,
-40 to 125 C. Its OTA is a telescopic cascode whose NMOS and PMOS cascodes are gain-boosted by
two folded-cascode boosters, each with cross-coupled cap_mim_m3_1 capacitors C_U across its
inputs that tame the booster's pole-zero doublet (Joshi, Shrimali and Sharma, "Systematic
design approach for a gain boosted telescopic OTA with cross-coupled capacitor", sections 3
and 4). The OTA (`ota_core`) is a block of its own, for the 1.5-bit pipeline MDAC that follows.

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
                                                vcmfb ────┘◄── cmfb_sc (p1, p2, rst) ◄── outp, outn, vcm
 iref ─► bias ─► every bias voltage, vcmi (input-pair replica) and the xn, xp references
 clk, rst_n ─► th_clkgen (rtl) ─► p1, p1e, p2, rst ─► phase drivers in th_core
```

## Results

Figures from the sign-off run `signoff run signoff/th.toml` on the schematic (no layout yet),
2026-12-24, every corner of the specification (tt 1.8 V 27 C; ss_cold 1.7 V -40 C; ss_hot
1.7 V 125 C; ff_cold 1.9 V -40 C; ff_hot 1.9 V 125 C). "none" = the bench printed no figure,
with its reason in `signoff/pending`. The snr row runs at 125 C at every corner.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| settle, 0.01 % of a 0.8 V step (<= 80 ns) | 29.2 | none (CM 1.72 mV) | 32.2 | 25.7 | none (CM -3.52 mV) | pending |
| settle_mismatch, 30 samples at tt (<= 80 ns) | 2 of 30 measured | | | | | pending |
| gain (>= 80 dB) | 107.3 | 109.5 | 103.0 | 109.3 | none (boosters out of saturation) | pending |
| pm_main (>= 60 deg) | 85.5 | 85.9 | 85.7 | 85.2 | 84.2 | met |
| pm_boost_n (>= 70 deg) | 76.5 | 76.0 | 76.6 | 76.4 | none | pending |
| pm_boost_p (>= 70 deg) | 76.5 | 77.2 | 77.7 | 75.3 | none | pending |
| sfdr, 1.2 Vpp at 31/64 fs (>= 70 dB) | 102.3 | none (CM 1.57 mV) | 97.6 | 103.3 | none (CM 3.35 mV) | pending |
| snr at 125 C, estimate (>= 67 dB) | 65.7 | 65.9 | 65.9 | 65.6 | 65.6 | pending |
| power at tt (<= 2.5 mW) | 1.02 | | | | | met |
| model_settle (<= 10 %) | not built | | | | | pending |
| stretch: sfdr (>= 78 dB at tt) | 102.3 | | | | | met |
| stretch: settle (<= 50 ns at tt) | 29.2 | | | | | met |
| reported: settle_cu0 (ns) | 21.5 | none | 28.0 | 17.0 | none | reported |
| reported: offset sigma (mV) | 2 of 30 measured | | | | | pending |
| reported: area | not drawn | | | | | pending |
| own: logic_failures (= 0, once) | 0 | | | | | met |
| own: ron_sampling (<= 400 ohm) | 118 | 116 | 182 | 63 | 159 | met |
| own: ron_flip (<= 3000 ohm) | 320 | 318 | 517 | 212 | 429 | met |
| own: step_50mv / 200mv / 600mv (<= 80 ns) | 12.5 / 15.7 / 22.8 | none | 16.1 / 19.9 / 25.3 | 10.1 / 12.7 / 20.4 | none | pending |
| own: settle_2n at tt, ss_cold (<= 80 ns; = settle) | 29.2 | none | | | | pending |
| own: snr_cu0 at 125 C (reported) | 66.8 | 66.9 | 66.9 | 66.6 | 66.6 | reported |

![settle at tt](docs/settle_tt.png)

The settle bench's record at tt from the same run (drawn by `make plots`, that is
`python3 python/plot_settle.py build/signoff/th/spec/settle/tt/settle.dat docs/settle_tt.png ...`,
with matplotlib from `requirements-plot.txt`): the outputs sit shorted at 0 V in each track,
the sign of the held step alternates through the warm-up, and the measured hold settles to
0.01 % in 29.2 ns.

Other figures at tt of the same run: f_u 88 MHz (ac), main-loop crossover 86 MHz (loop), booster
DC gains 57.2 / 53.6 dB and f'_ua 542 / 772 MHz (boost), hold noise 3.6e-8 V2 and sampled kT/C
1.2e-8 V2 at 125 C (noise).

## Commands

Set up and run the sign-off (installs what it uses, runs the tests, then every bench at every
corner, and prints the pending list):

    bash .ci/run

Run the tests (known-answer tests of the FFT and settling code):

    make test

One bench at one corner while designing: `signoff sim signoff/th.toml BENCH --corner tt`
(or `make BENCH CORNER=tt`). The gm/ID tables: `make tables`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on every machine (not part of this
repository): `signoff run signoff/th.toml` holds the design to the specification's limits,
which stand locked in `signoff/th.limits.toml` (a copy of the lock, never edited here). Its
last line decides: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item
is listed in `signoff/pending`, with its figure and reason; it is not a sign-off.

## Layout of the repository

| where | what |
|---|---|
| `ip/` | one block a file: ota_main, boost_n, boost_p, cu_pair, ota_core, bias, cmfb_sc, sw_boot, th_core |
| `rtl/th_clkgen.sv` | the phase generator (synthesisable SystemVerilog); its bench `tests/tb_th_clkgen.sv` |
| `benches/` | plain ngspice decks, one a bench, and their includes |
| `python/` | gm/ID sweeps, settling and spectrum code, the benches' post scripts |
| `tables/` | gm/ID tables (generated by `python/gmid.py`, first line names the command) |
| `tests/` | pytest known-answer tests; `tests/cases/` holds their synthetic inputs and generator |
| `signoff/` | the sign-off configuration `th.toml`, the locked limits, the pending list |
| `docs/` | `failures.md` (design failures met), `review.md` (design-review findings, the second review's cases, and their runs), plots |
