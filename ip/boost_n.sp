* boost_n: booster of the NMOS cascodes of ota_main. PMOS-input fully differential folded
* cascode with its own continuous-time CM control; sky130A 1.8 V devices.
* Ports: vdd vss in_p in_n out_p out_n vref vb_p vb_n vb_pc vb_nc
*  in = xn (0.33 V at tt), out drives gn (1.08 V at tt). in_p rising makes out_p fall (its
*  input device carries less, the fold sink takes more through the cascode): gn_p falls when
*  xn_p rises (design review O3). The CM control compares the input CM with vref and sets
*  part of the fold sinks: an xn CM rise adds sink current and lowers gn, which lowers xn.
*  Bias densities shared with bias: PMOS sources on vb_p 0.75 um/uA (L 0.5), PMOS cascodes on
*  vb_pc 0.76 um/uA (L 0.5), NMOS sinks on vb_n 0.22 um/uA (L 1), NMOS cascodes on vb_nc
*  0.43 um/uA (L 0.5). Supply 130 uA at tt. Every device on a shared bias is its bias replica's width:
*  PMOS as nf fingers, NMOS as m copies (m with nf = 1 keeps the kit's narrow-width terms of
*  the replica; nf fingers of a narrow NMOS read 2-6 % more current than the replica).
*  C_La (load at out): Cgg of the 36 um NMOS cascode of ota_main, 88 fF at tt, plus about
*  15 fF of booster drains; g_ma1 = 2 pi (2n+1) f_zd C_La with n = 1, f_zd 180-200 MHz:
*  0.30 mS (boost bench, tt); f'_ua = g_ma1 / (2 pi C_La) = 540 MHz, with f_u 88 MHz.
.subckt boost_n vdd vss in_p in_n out_p out_n vref vb_p vb_n vb_pc vb_nc
* tail, 60 uA, cascoded so its current follows the bias replica
xmt tq vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=6 ad=7.612 as=7.612 pd=54.53 ps=54.53
xmtc tn vb_pc tq vdd sky130_fd_pr__pfet_01v8 w=45.6 l=0.5 nf=6 ad=7.714 as=7.714 pd=55.23 ps=55.23
* input pair, low Vt (xn is only 0.33 V), 30 uA a side, 1.9 uA/um, L 0.35: gm/ID 10,
* g_ma1 0.30 mS (f'_ua 540 MHz): loop PM 76.5 deg at tt (73 at 0.38 mS); f_zd 160 MHz, 1.8 f_u
xmip fp in_p tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.46 ps=24.46
xmin fn in_n tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.46 ps=24.46
* fold sinks: fixed 50 uA on vb_n (gm/ID 10, low gm/ID for low noise) + 10 uA from the CM control
xmsp fp vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=5 mult=5
xmsn fn vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=5 mult=5
xmcp fp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmcn fn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* NMOS cascodes, 30 uA, gm/ID 16: gm 0.46 mS puts the fold pole above 2 GHz
xmncp out_p vb_nc fp vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=3 mult=3
xmncn out_n vb_nc fn vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=3 mult=3
* PMOS cascodes and loads, 30 uA, gm/ID 12: gm ro about 57 each
xmpcp out_p vb_pc up vdd sky130_fd_pr__pfet_01v8 w=22.8 l=0.5 nf=3 ad=4.408 as=4.408 pd=31.56 ps=31.56
xmpcn out_n vb_pc un vdd sky130_fd_pr__pfet_01v8 w=22.8 l=0.5 nf=3 ad=4.408 as=4.408 pd=31.56 ps=31.56
xmplp up vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
xmpln un vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
* CM control: 10 uA tail; sense devices on in_p, in_n against a double device on vref;
* the vref side (5 uA) feeds the low-Vt diode cmc (about 0.5 V, so the vref device keeps
* its Vds with tc only 0.45 V above xn), mirrored 1:2 into each fold node
xmct tc vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcsp cmd in_p tc tc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcsn cmd in_n tc tc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcr cmc vref tc tc sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcd cmc cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matching diode under the sense devices: both sides see the same Vds (no DIBL offset)
xmcd2 cmd cmd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends boost_n
