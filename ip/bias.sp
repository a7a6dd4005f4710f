* bias: cascode bias of the gain-boosted OTA
* Ports: vdd vss iref vcmi vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc vb_cmref
*  Fed by a 10 uA reference current into iref; each level is the middle node of a self-cascode.
*  Outputs (what each serves, density, level), supply: docs/design_notes.md, section bias.
.subckt bias vdd vss iref vcmi vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc vb_cmref
* reference input: self-cascode NMOS mirror, gate nref (iref joined to nref)
xmr2 iref iref r1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1 r1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA copies: sink of the vb_pc stack and of the vb_p generator
xma2 vb_pc iref ra vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma1 ra iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 vb_p iref rb vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 rb iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vref_p (xp level for boost_p) and vb_pc (booster PMOS cascodes): triode PMOS (drop 0.22 V
* at tt, 0.24 V at ss 125 C) under a replica of the booster PMOS cascodes (7.6 um, 10 uA)
xmp2 vref_p vb_pc vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=1 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmp1 vb_pc vb_pc vref_p vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.5 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
* vb_p (every PMOS current source): low-voltage cascode diode, load replica (7.5 um, 10 uA)
* at Vds = VDD - vref_p
xmpd qp vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpdc vb_p vb_pc qp vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.5 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
* five cascoded 10 uA PMOS copies (same pair as the loads and the booster cascodes)
xmc1 q1 vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcc1 vb_nc vb_pc q1 vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.5 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmc2 q2 vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcc2 vb_n vb_pc q2 vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.5 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmc3 q3 vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcc3 vcmi vb_pc q3 vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.5 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmc4 q4 vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcc4 vb_tail vb_pc q4 vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.5 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmc5 q5 vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcc5 vb_cmref vb_pc q5 vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.5 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
* vref_n (xn level for boost_n) and vb_nc (booster NMOS cascodes): triode NMOS (0.32 V at tt,
* 0.40 V ss 125 C, 0.27 V ss -40 C) under a replica of the booster NMOS cascodes (4.3 um, 10 uA)
xmn2 vref_n vb_nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 vb_nc vb_nc vref_n vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
* vb_n (every booster NMOS sink): low-voltage cascode diode, booster-sink replica (2.2 um L 1,
* 10 uA) at Vds = vref_n
xmnd qn vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmndc vb_n vb_nc qn vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
* vcmi (input CM of ota_main): triode NMOS (tail level 0.14 V at tt, 0.18 V ss 125 C, 0.12 V
* ss -40 C) under an input-device replica (4.5 um, 10 uA: 2.2 uA/um)
xmtr tr vcmi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1r vcmi vcmi tr vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* vb_tail (main tail, fixed half): tail replica (12.5 um, 10 uA: 0.8 uA/um) at Vds = tail level
xmtd st vb_tail vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmtdc vb_tail vcmi st vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* vb_cmref (nominal vcmfb of ota_main; the DC benches start their CM servo from it, cmfb_sc
* no longer reads it): replica of the vcmfb half of the tail (6.25 um L 0.25, 10 uA) at
* Vds = tail level
xmcd sc vb_cmref vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.25 nf=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
xmcdc vb_cmref vcmi sc vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends bias
