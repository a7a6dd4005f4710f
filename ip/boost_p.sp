* boost_p: booster of the PMOS cascodes of ota_main
* Ports: vdd vss in_p in_n out_p out_n vref vb_p vb_n vb_pc vb_nc
*  NMOS-input fully differential folded cascode with its own continuous-time CM control;
*  sky130A 1.8 V devices. in = xp, out drives gp. Levels, polarity, bias densities, C_La and
*  doublet placement: docs/design_notes.md, section boost_p.
.subckt boost_p vdd vss in_p in_n out_p out_n vref vb_p vb_n vb_pc vb_nc
* tail, 160 uA on vb_n, cascoded on vb_nc so its current follows the bias replica
xmt tq vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=16 mult=16
xmtc tn vb_nc tq vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=16 mult=16
* input pair, low Vt (its lower Vgs keeps the tail cascode's Vds at ss 125 C, 1.7 V), 80 uA a
* side, 10 uA/um, L 0.5: g_ma1 0.76 mS: loop PM 74 deg at tt (boost bench); 0.6 mS (w = 2.5)
* raised the doublet to 2.7 f_u and left 71 deg
xmip fp in_p tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmin fn in_n tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
* fold sources: fixed 160 uA on vb_p (gm/ID 12) + 20 uA from the CM control
xmsp fp vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=16 ad=19.574 as=19.574 pd=140.22 ps=140.22
xmsn fn vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=16 ad=19.574 as=19.574 pd=140.22 ps=140.22
xmcp fp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmcn fn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* PMOS cascodes, 100 uA, L 0.35, 1.7 uA/um: gm/ID 12, gm 1.2 mS; short L halves their Cgs: the
* fold node is this booster's most sensitive pole (+50 fF there cost 4 deg of loop PM in the first cut)
xmpcp out_p vb_pc fp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=4 ad=13.05 as=13.05 pd=91.74 ps=91.74
xmpcn out_n vb_pc fn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=4 ad=13.05 as=13.05 pd=91.74 ps=91.74
* NMOS cascodes (gm/ID 16) and loads (gm/ID 10, low gm/ID for low noise), 100 uA
xmncp out_p vb_nc wp vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=10 mult=10
xmncn out_n vb_nc wn vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=10 mult=10
xmnlp wp vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=10 mult=10
xmnln wn vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=10 mult=10
* CM control: compares the input CM with vref and sets part of the fold sources (xmcp, xmcn):
* an xp CM rise removes source current and lowers gp, which lowers xp through the PMOS
* cascodes. 20 uA tail; sense devices on in_p, in_n against a double device on vref;
* the vref side (10 uA) feeds the low-Vt PMOS diode cmc (about VDD - 0.55 V, so the vref
* device keeps its Vds with tc about 0.8 V), mirrored 1:2 into each fold node
xmct tc vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=2 mult=2
xmcsp cmd in_p tc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmcsn cmd in_n tc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmcr cmc vref tc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmcd cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
* matching diode over the sense devices: both sides see the same Vds (no DIBL offset)
xmcd2 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
.ends boost_p
