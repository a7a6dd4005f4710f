* boost_p: booster of the PMOS cascodes of ota_main. NMOS-input fully differential folded
* cascode with its own continuous-time CM control; sky130A 1.8 V devices.
* Ports: vdd vss in_p in_n out_p out_n vref vb_p vb_n vb_pc vb_nc
*  in = xp (VDD - 0.22 V at tt), out drives gp (1.16 V at tt). in_p rising makes out_p fall
*  (its input device takes more of the fixed fold source): gp_p falls when xp_p rises.
*  The CM control compares the input CM with vref and sets part of the fold sources: an xp CM
*  rise removes source current and lowers gp, which lowers xp through the PMOS cascodes.
*  Bias densities shared with bias: PMOS sources on vb_p 0.75 um/uA (L 0.5), PMOS cascodes on
*  vb_pc 0.76 um/uA (L 0.5), NMOS sinks on vb_n 0.22 um/uA (L 1), NMOS cascodes on vb_nc
*  0.43 um/uA (L 0.5). Supply 190 uA at tt. Every device on a shared bias is its bias replica's width:
*  PMOS as nf fingers, NMOS as m copies (m with nf = 1 keeps the kit's narrow-width terms of
*  the replica; nf fingers of a narrow NMOS read 2-6 % more current than the replica).
*  C_La (load at out): Cgg of the 84 um low-Vt PMOS cascode of ota_main, 78 fF at tt, plus
*  about 20 fF of booster drains; g_ma1 0.38 mS (boost bench), f'_ua = 0.77 GHz; with
*  C_U = 0.3 pF (n about 3) the doublet g_ma1 / (2 pi (2 C_U + C_La)) estimate is 90 MHz, 1.0 f_u.
.subckt boost_p vdd vss in_p in_n out_p out_n vref vb_p vb_n vb_pc vb_nc
* tail, 80 uA on vb_n, cascoded on vb_nc so its current follows the bias replica
xmt tq vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=8 mult=8
xmtc tn vb_nc tq vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=8 mult=8
* input pair, 40 uA a side, 10 uA/um, L 0.5: gm/ID 9.5, g_ma1 0.38 mS (f'_ua 770 MHz): the
* crossover moves away from the fold pole, loop PM 76.5 deg at tt, 77 at ss 125 C (65 at 0.57 mS)
xmip fp in_p tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin fn in_n tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fold sources: fixed 80 uA on vb_p (gm/ID 12) + 10 uA from the CM control
xmsp fp vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=9.787 as=9.787 pd=70.11 ps=70.11
xmsn fn vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=9.787 as=9.787 pd=70.11 ps=70.11
xmcp fp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmcn fn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
* PMOS cascodes, 50 uA, L 0.35, 1.7 uA/um: gm/ID 12, gm 0.6 mS; short L halves their Cgs: the
* fold node is this booster's most sensitive pole (+50 fF there cost 4 deg of loop PM)
xmpcp out_p vb_pc fp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=2 ad=6.525 as=6.525 pd=45.87 ps=45.87
xmpcn out_n vb_pc fn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=2 ad=6.525 as=6.525 pd=45.87 ps=45.87
* NMOS cascodes (gm/ID 16) and loads (gm/ID 10, low gm/ID for low noise), 50 uA
xmncp out_p vb_nc wp vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=5 mult=5
xmncn out_n vb_nc wn vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=5 mult=5
xmnlp wp vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=5 mult=5
xmnln wn vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=5 mult=5
* CM control: 10 uA tail; sense devices on in_p, in_n against a double device on vref;
* the vref side (5 uA) feeds the low-Vt PMOS diode cmc (about VDD - 0.55 V, so the vref
* device keeps its Vds with tc about 0.8 V), mirrored 1:2 into each fold node
xmct tc vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmcsp cmd in_p tc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcsn cmd in_n tc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcr cmc vref tc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcd cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matching diode over the sense devices: both sides see the same Vds (no DIBL offset)
xmcd2 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends boost_p
