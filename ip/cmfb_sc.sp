* cmfb_sc: common-mode loop of the main OTA
* Ports: vdd vss outp outn vcm vb_n vcmfb p1 p1b p1e p1eb p2 p2b rst rstb (each phase with its
* complement, from th_core's phase drivers)
* Proportional path Cp (outputs to vcmfb); integral path through a CM error amplifier whose
* input s is sampled in track and driven by Cc in the hold (the design notes by block, cmfb_sc)

* transmission gate: nfet_01v8_lvt + pfet_01v8_lvt, l = 0.35 (lvt minimum); at 1.7 V, -40 C
* (ss) both devices conduct at 0.9 V (|Vgs| 0.8 V)
.subckt cmfb_sc_tg vdd vss a b en enb wn=0.42 wp=1.26
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cmfb_sc_tg

.subckt cmfb_sc vdd vss outp outn vcm vb_n vcmfb p1 p1b p1e p1eb p2 p2b rst rstb
* proportional path: Cp 400 fF a side (13.99 um square) from each output to the tail's CMFB
* gate, always joined: gain 2 Cp/(2 Cp + 0.14 pF) = 0.85; sets the loop's crossover (25-39
* MHz in the hold, cm_loop bench) and, with the amplifier's gm, the PI zero. At 200 fF (0.75)
* the hold's CM was still 9 mV off 25 ns after p2 (docs/failures.md)
xcpp outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcpn outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* integral path's sensing: Cc 200 fF a side from s to a plate ap/an. Track: s on the outputs
* (p1), plate on vcm (p1e), so Cc holds (output CM at the amplifier's balance) - vcm. Sample:
* the plate opens first (p1e falls, bottom-plate sampling), s 6.25 ns later (p1), so the
* charge of s's switches splits onto a floating plate and leaves Cc's charge nearly whole.
* Hold: plate on the output (p2); s = output CM + the held difference, and the loop brings s
* back to the balance, the output CM to vcm: the amplifier's offset, the tail's replica
* mismatch and the loop's finite gain are sampled out each frame.
xccp s ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccn s an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* plate to the output in the hold: 8 kohm at ss_cold (tau 1.6 ns with Cc)
xhp vdd vss ap outp p2 p2b cmfb_sc_tg wn=0.84 wp=2.52
xhn vdd vss an outn p2 p2b cmfb_sc_tg wn=0.84 wp=2.52
* plate to vcm in track (p1e): 15 kohm at ss_cold, tau 3 ns in the 94 ns of p1e
xvp vdd vss ap vcm p1e p1eb cmfb_sc_tg
xvn vdd vss an vcm p1e p1eb cmfb_sc_tg
* s to the outputs in track (p1) and reset: wp = wn, so the two devices' channel charges
* (0.84 x 0.35 um each, |Vgs - Vt| near 0.45 V at 0.9 V) cancel in the main (as 2.52 um of
* PMOS did not: +1.66 mV of output CM at tt, docs/failures.md); 12 kohm at ss_cold
xsp vdd vss s outp p1 p1b cmfb_sc_tg wn=0.84 wp=0.84
xsn vdd vss s outn p1 p1b cmfb_sc_tg wn=0.84 wp=0.84
xrsp vdd vss s outp rst rstb cmfb_sc_tg
xrsn vdd vss s outn rst rstb cmfb_sc_tg

* sr: s's twin on the amplifier's other input: the same Cc to a twin plate, the same switches
* on the same phases, every one to vcm; what the sampling switches leave on s, they leave on
* sr, and the amplifier sees the difference only
xcrp sr arp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcrn sr arn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xhrp vdd vss arp vcm p2 p2b cmfb_sc_tg wn=0.84 wp=2.52
xhrn vdd vss arn vcm p2 p2b cmfb_sc_tg wn=0.84 wp=2.52
xvrp vdd vss arp vcm p1e p1eb cmfb_sc_tg
xvrn vdd vss arn vcm p1e p1eb cmfb_sc_tg
xtp vdd vss sr vcm p1 p1b cmfb_sc_tg wn=0.84 wp=0.84
xtn vdd vss sr vcm p1 p1b cmfb_sc_tg wn=0.84 wp=0.84
xrtp vdd vss sr vcm rst rstb cmfb_sc_tg
xrtn vdd vss sr vcm rst rstb cmfb_sc_tg

* CM error amplifier: NMOS pair (s, sr) at 0.85 uA/um, L 2: gm about 50 uS a side into
* vcmfb's 0.94 pF: the PI zero near 10 MHz, under the crossover (PM 77-82 deg in the hold,
* 65-77 deg in the track: cm_loop, cm_loop_track); its source (0.14 V at ss_cold, 0.30 V at
* ff_hot) stays under vcmfb (0.62-0.76 V) by more than the device's Vdsat
xma da s ta vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb vcmfb sr ta vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS mirror, diode on s's side: s up, vcmfb up (more tail current pulls the outputs down);
* L 2 for the output resistance: DC gain gm ro about 150
xmpa da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb vcmfb da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 6.8 uA from vb_n (the booster sinks' bias, 0.22 um/uA at L 1), twice the 3.4 uA
* first used, with Cp doubled alongside so the zero stays under the crossover (with Cp at
* 200 fF twice the tail gave PM 62-66 deg: docs/failures.md)
xmt ta vb_n vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=1 nf=1 ad=0.51 as=0.51 pd=4.1 ps=4.1
.ends cmfb_sc
