# Design notes by block

Notes on each block of ip/ as a whole: operating levels, polarity, bias conventions, doublet
placement and the bench figures behind them. A note on one device or group of devices stands
as a comment beside it in its ip/ file. The reference paper is Joshi, Shrimali and Sharma,
"Systematic design approach for a gain boosted telescopic OTA with cross-coupled capacitor".

## ota_core

Gain-boosted telescopic OTA with cross-coupled C_U (reference paper, sections 2 to 4):
ota_main, boost_n, boost_p and two cu_pair; sky130A 1.8 V devices (ip/ota_core.sp).

Doublet placement: C_U = n C_La, sized with G(s) (python/gs_op.py: the doublet at 1.75-1.8 f_u
at tt): boost_n n = 1.0, 231 fF (10.6 x 10.6 um); boost_p n = 1.8, 400 fF (14 x 14 um). The
boost bench's own loops put them at 1.71-1.83 f_u and 1.60-2.07 f_u over the five corners.

## ota_main

NMOS-input telescopic cascode, fully differential; sky130A 1.8 V devices (ip/ota_main.sp).

- Signal path: inp drives xn_p; the NMOS cascode with gate gn_p and source xn_p drives outn;
  the PMOS cascode with gate gp_p and source xp_p also drives outn (the inp side); likewise
  the _n nodes to outp. inp rising pulls outn down: outp - outn = +A (inp - inn).
- Operating levels at tt: gn_p, gn_n are driven by boost_n, which holds xn at vref_n (xn
  0.33 V); gp_p, gp_n by boost_p, which holds xp at vref_p (xp VDD - 0.22 V). gn 1.08 V,
  gp 1.16 V.
- Tail: fixed half on vb_tail (160 uA), CMFB half on vcmfb (160 uA at vcmfb = vb_cmref of
  bias, 0.69 V at tt). An output CM rise must raise vcmfb: more tail current pulls the
  outputs down.
- Impedance level: twice the first cut's (every device and C_Leff doubled, f_u unchanged at
  about 88 MHz): the hold noise halves, so snr holds 67 dB at 125 C (noise bench).

## boost_n

Booster of the NMOS cascodes of ota_main: PMOS-input fully differential folded cascode with its
own continuous-time CM control; sky130A 1.8 V devices (ip/boost_n.sp).

- Levels at tt: in = xn (0.33 V), out drives gn (1.08 V). Supply 300 uA at tt.
- Polarity: in_p rising makes out_p fall (its input device carries less, the fold sink takes
  more through the cascode): gn_p falls when xn_p rises.
- CM loop: the CM control compares the input CM with vref and sets part of the fold sinks: an
  xn CM rise adds sink current and lowers gn, which lowers xn.
- Bias densities shared with bias: PMOS sources on vb_p 0.75 um/uA (L 0.5), PMOS cascodes on
  vb_pc 0.76 um/uA (L 0.5), NMOS sinks on vb_n 0.22 um/uA (L 1), NMOS cascodes on vb_nc
  0.43 um/uA (L 0.5).
- Every device on a shared bias is its bias replica's width: PMOS as nf fingers, NMOS as m
  copies (m with nf = 1 keeps the kit's narrow-width terms of the replica; nf fingers of a
  narrow NMOS read 2-6 % more current than the replica).
- Doublet: C_La (load at out) is the Cgg of the 72 um NMOS cascode of ota_main plus the
  booster's drains, 235 fF at tt (python/gs_op.py); g_ma1 0.6 mS,
  f'_ua = g_ma1 / (2 pi C_La) = 410 MHz; with C_U = 230 fF (n = 1.0) G(s) puts the doublet at
  1.75 f_u (boost bench: 1.71-1.83 f_u over the corners).

## boost_p

Booster of the PMOS cascodes of ota_main: NMOS-input fully differential folded cascode with its
own continuous-time CM control; sky130A 1.8 V devices (ip/boost_p.sp).

- Levels at tt: in = xp (VDD - 0.22 V), out drives gp (1.16 V). Supply 380 uA at tt.
- Polarity: in_p rising makes out_p fall (its input device takes more of the fixed fold
  source): gp_p falls when xp_p rises.
- CM loop: the CM control compares the input CM with vref and sets part of the fold sources:
  an xp CM rise removes source current and lowers gp, which lowers xp through the PMOS
  cascodes.
- Bias densities and replica widths: as boost_n (the same densities on vb_p, vb_pc, vb_n,
  vb_nc; PMOS as nf fingers, NMOS as m copies of the replica width).
- Doublet: C_La (load at out) is the Cgg of the 168 um low-Vt PMOS cascode of ota_main plus
  the booster's drains, 217 fF at tt (python/gs_op.py); g_ma1 0.76 mS, f'_ua 0.56 GHz;
  C_U = 0.4 pF (n = 1.8) puts the doublet at 1.8 f_u in G(s) (boost bench: 1.60-2.07 f_u over
  the corners).

## cu_pair

The cross-coupled capacitors C_U of one booster (reference paper, section 2.1), between the
booster's inputs (xn or xp) and the cascode gates it drives (gn or gp), each input to the
opposite side's gate (ip/cu_pair.sp). Their sizes are set in ota_core.

## bias

Cascode bias of the gain-boosted OTA, fed by a 10 uA reference current into iref
(ip/bias.sp). Supply 70 uA plus the 10 uA reference (tt).

Each level is the middle node of a self-cascode (a triode device under a replica of the device
it serves, same gate), so it follows the overdrive of that device with temperature and
process. Every replica current source is cascoded and sits at the Vds of the device it copies.

Outputs:

- vb_tail: main tail, fixed half (0.64 V at tt).
- vb_p: every PMOS current source: main loads, booster tails, loads, fold sources (0.75 um/uA
  at L 0.5; 0.70 V at tt).
- vb_n: every booster NMOS sink (0.22 um/uA at L 1; 0.78 V at tt).
- vb_pc: booster PMOS cascodes (0.76 um/uA at L 0.5; 0.44 V at tt); sources at vref_p.
- vb_nc: booster NMOS cascodes (0.43 um/uA at L 0.5; 1.08 V at tt); sources at vref_n.
- vb_cmref: nominal vcmfb of ota_main (0.69 V at tt): the DC benches' CM servos start from it; since cmfb_sc has its own error amplifier, th_core leaves it as a test point (its 10 uA replica branch stays, so the power row is unchanged).
- vcmi: input CM of ota_main: input-device replica over a tail level of 0.14 V (0.87 V at tt,
  0.88 V ss 125 C, 0.84 V ff 125 C).
- vref_n: xn level for boost_n: tail level + Vds1 (0.32 V at tt).
- vref_p: xp level for boost_p: VDD - (Vdsat of the loads + margin), 1.58 V at tt.

## cmfb_sc

The CM loop of ota_main (ip/cmfb_sc.sp), on the tail's CMFB half (vcmfb).

- Proportional path: Cp, 400 fF a side, from each output to vcmfb, always joined; it sets the
  loop's crossover (25-39 MHz in the hold, 25-41 MHz in the track; cm_loop and cm_loop_track
  benches in CI's sign-off run).
- Integral path: a CM error amplifier (NMOS pair on s and sr, PMOS mirror, 6.8 uA tail on
  vb_n) drives vcmfb. Its phases come in pairs from th_core's phase drivers (p1/p1b, p1e/p1eb,
  p2/p2b, rst/rstb). In the track s is joined to the outputs and Cc (200 fF a side) holds
  (output CM at the amplifier's balance) - vcm; in the hold Cc's plates move onto the outputs,
  so s = output CM + that charge, and the loop brings s back to the balance and the output CM to
  vcm. The amplifier's offset, the tail replicas' mismatch and the loop's finite gain are sampled
  out each frame: the mismatch run holds the output CM within -0.12 to +0.60 mV over 30 samples
  (cm_mismatch, CI's sign-off run), against -9.7 to +8.9 mV with the passive SC CMFB before it.
- Sampling: bottom-plate, the Cc plates leave vcm on p1e and s leaves the outputs 6.25 ns later
  on p1, so the charge of s's gates lands on a floating plate; sr, the amplifier's other input,
  has the same capacitor to a twin plate and the same gates on the same phases, all to vcm.
- Margins: 77-82 deg in the hold, 65-77 deg in the track (rows cm_pm, cm_pm_track). In the
  track the loop broken at vcmfb holds right-half-plane poles below 1 MHz (the OTA's output CM
  with its inputs on vcmi): its phase is read at the crossover alone (python/boost_post.py).
- Convergence: the output CM at the end of a hold moves 6-10 times less from frame to frame;
  the first hold that moves under 10 uV against the hold of the same sign before it is hold 4-6
  over the corners and at most 5 over 30 samples at tt (the Sweeps record, warm-up). The
  transient benches take 8 warm-up frames.
- Open: the output CM is +1.35 (ss_cold) and +1.41 mV (ss_hot) off vcm in the hold (tt +0.19
  mV): at those corners the track's CM is still moving about 0.1 mV/ns when s is sampled
  (signoff/pending, th:spec:cm).
- Noise: 7.6e-11 V2 of the hold's 1.70e-8 V2 at ff_hot (schematic noise bench).

## sw_boot

Bootstrapped NMOS switch, sky130 1.8 V devices (ip/sw_boot.sp). On high the switch is closed,
gate ng = v(in) + VDD*cb/(cb + C_ng + C_nt); on low ng = 0 and the boot capacitor is recharged
to VDD (nt = vdd, nb = 0).

- Turn-on: the falling onb edge, coupled onto npg by ck, closes mp_pass, which joins nt to ng;
  mn_in lifts nb to v(in); mn_pg2 then holds npg at nb (Vgs(mp_pass) = -VDD).
- Turn-off: the rising onb edge lifts npg toward nt, opens mp_pass and closes mn_gd, which
  joins ng to nb (still at v(in)): Vgs -> 0 with every pair <= VDD; mp_kp then holds npg at
  nt. nb (and ng with it) is grounded only after the delayed copy on_d falls (NOR), so the
  switch is open before nb leaves v(in): the input is never crowbarred to ground.
- Stress: every Vgs, Vgd, Vds stays <= VDD in both static phases (nt, ng, npg, nb move together
  with the input; PMOS wells on the boosted side sit at nt). At the edges, runs of this cell
  (1 pF load, 12.5 ns off time) give up to 1.24 VDD across mp_pass/mp_kp/mn_pg2 for about
  0.5 ns after turn-on at v(in) = 1.4 V (npg trails nb while it rises), up to 1.12 VDD on mn_gd
  as nb is grounded, and up to 1.14 VDD gate-drain on mp_chg/mn_goff1 (ng dips below 0 at
  turn-on). The boosted node ng (v(in) + VDD) faces the grounded p-substrate across drain
  junctions and under the channels of mn_in, mn_pg2, mn_gd and the main switch (junction and
  depletion, not the gate oxide).
