* cmfb_sc: switched-capacitor common-mode feedback of the main OTA, sky130 1.8 V devices.
* Ports: vdd vss outp outn vcm vbref vcmfb p1 p1b p2 p2b rst.
* Cc (400 fF MIM) from outp and from outn to vcmfb senses the output CM continuously:
* vcmfb = (v(outp) + v(outn))/2 - V(Cc). Cs (400 fF, = Cc) is charged to vcm - vbref in p2
* (and under rst) and put across Cc in p1, so V(Cc) moves toward vcm - vbref by
* Cs/(Cs + Cc) = 0.5 of the error per cycle, less the share of the tail gate (Cgg about 120 fF
* on vcmfb; at 200 fF the CM of a mismatched sample still moved 16-48 uV a cycle after 14). In steady state V(Cc) = vcm - vbref and the
* output CM is vcm + (vcmfb - vbref): vbref is the tail gate voltage the OTA needs at the
* nominal current, and any difference between the two appears 1:1 as output CM error.
* p1 (track/reset) refreshes Cc, so no CMFB charge moves onto the outputs during the hold.
* rst high (p1 = p2 = 0) precharges every capacitor to its nominal charge: outp, outn and
* the Cs output-side plates to vcm, vcmfb and the Cs tail-side plates to vbref.
* Switches: low-Vt transmission gates (cmfb_sc_tg). At 1.7 V, -40 C (ss) a node at 0.9 V
* leaves |Vgs| = 0.8 V on each side: both lvt devices conduct. benches/switches.sp gives
* Ron <= 15.6 kohm (output side), 11.7 kohm (vbref side), 21 kohm (rst) over 0.4-1.4 V
* at ss_cold (vbref side at wp 2.5 um; 8.4 kohm at tt with the 1.05 um used now); p1 and p2 settle through
* (R_a + R_b) Cs, about 12-16 ns at ss_cold with Cs = 400 fF, to 2e-5 of vcm - vbref (a few uV)
* in their 87-100 ns. The rst gates precharge 1 pF outputs with tau = 21 ns (reset is long).

* transmission gate: nfet_01v8_lvt + pfet_01v8_lvt, l = 0.35 (lvt minimum);
* The charge a gate leaves on Cs at turn-off sets the steady CM offset (q/Cs per cycle):
* NMOS at minimum width, the PMOS widened so its opposite charge cancels most of the
* NMOS charge at the node voltage: 1.26 um at the 0.9 V (output, vcm) side (stand-in runs:
* offset 0.2 mV at tt against 1.6 mV with 0.42/0.84 gates), 1.05 um at the 0.69 V (vcmfb,
* vbref) side (runs in th_core, below). rst gates 0.42/0.84.
.subckt cmfb_sc_tg vdd vss a b en enb wn=0.42 wp=0.84
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cmfb_sc_tg

.subckt cmfb_sc vdd vss outp outn vcm vbref vcmfb p1 p1b p2 p2b rst
* sensing capacitors Cc = 400 fF: w = l = sqrt(400/2) - 0.15 = 13.99 um (top plate on the
* output side, the metal3 plate on vcmfb)
xccp outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xccn outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
* switched capacitors Cs = 400 fF (= Cc): w = l = sqrt(400/2) - 0.15 = 13.99 um; plate a faces
* the output (or vcm), plate b faces vcmfb (or vbref). Cs loads the outputs only in p1 (track,
* outputs shorted), so its size costs the hold nothing; Cs = Cc halves the CM error a cycle
* (0.5 against 0.8 with Cs = Cc/4) and divides the charge its gates leave by four: in th_core at
* tt the steady CM error fell from -4.5 mV (Cs 50 fF) to -1.9 mV
xcsp ap bp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcsn an bn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* vcmfb/vbref-side gates: PMOS 1.05 um against the 0.42 um NMOS, so that their charges cancel
* at vcmfb = 0.69 V (th_core at tt: steady CM error +0.34 mV at 0.84 um, -0.27 mV at 1.26 um,
* -0.79 mV at 1.68 um, -1.9 mV at 2.5 um)
* p1: Cs across Cc
xs1ap vdd vss ap outp p1 p1b cmfb_sc_tg wn=0.42 wp=1.26
xs1bp vdd vss bp vcmfb p1 p1b cmfb_sc_tg wn=0.42 wp=1.05
xs1an vdd vss an outn p1 p1b cmfb_sc_tg wn=0.42 wp=1.26
xs1bn vdd vss bn vcmfb p1 p1b cmfb_sc_tg wn=0.42 wp=1.05
* p2: Cs to (vcm, vbref)
xs2ap vdd vss ap vcm p2 p2b cmfb_sc_tg wn=0.42 wp=1.26
xs2bp vdd vss bp vbref p2 p2b cmfb_sc_tg wn=0.42 wp=1.05
xs2an vdd vss an vcm p2 p2b cmfb_sc_tg wn=0.42 wp=1.26
xs2bn vdd vss bn vbref p2 p2b cmfb_sc_tg wn=0.42 wp=1.05

* rst: precharge (same gates; rst is slow and long, their Ron only needs the reset time)
xirn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xirp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrop vdd vss outp vcm rst rstb cmfb_sc_tg
xron vdd vss outn vcm rst rstb cmfb_sc_tg
xrfb vdd vss vcmfb vbref rst rstb cmfb_sc_tg
xrap vdd vss ap vcm rst rstb cmfb_sc_tg
xrbp vdd vss bp vbref rst rstb cmfb_sc_tg
xran vdd vss an vcm rst rstb cmfb_sc_tg
xrbn vdd vss bn vbref rst rstb cmfb_sc_tg
.ends cmfb_sc
