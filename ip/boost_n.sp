* boost_n: booster of the NMOS cascodes of ota_main
* Ports: vdd vss in_p in_n out_p out_n vref vb_p vb_n vb_pc vb_nc
*  PMOS-input fully differential folded cascode with its own continuous-time CM control;
*  sky130A 1.8 V devices. in = xn, out drives gn. Levels, polarity, bias densities, C_La and
*  doublet placement: docs/design_notes.md, section boost_n.
.subckt boost_n vdd vss in_p in_n out_p out_n vref vb_p vb_n vb_pc vb_nc
* tail, 120 uA, cascoded so its current follows the bias replica
xmt tq vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=12 ad=15.224 as=15.224 pd=109.06 ps=109.06
xmtc tn vb_pc tq vdd sky130_fd_pr__pfet_01v8 w=91.2 l=0.5 nf=12 ad=15.428 as=15.428 pd=110.46 ps=110.46
* input pair, low Vt (xn is only 0.33 V), 60 uA a side, 1.9 uA/um, L 0.35: gm/ID 10,
* g_ma1 0.6 mS: loop PM 75.7 deg at tt (boost bench)
xmip fp in_p tn tn sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=6.96 as=6.96 pd=48.92 ps=48.92
xmin fn in_n tn tn sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=6.96 as=6.96 pd=48.92 ps=48.92
* fold sinks: fixed 60 uA on vb_n (gm/ID 10, low gm/ID for low noise) + 60 uA from the CM control
xmsp fp vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=6 mult=6
xmsn fn vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=6 mult=6
xmcp fp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16 mult=16
xmcn fn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16 mult=16
* NMOS cascodes, 60 uA at 3 x the vb_nc replica's density: their Vgs is about 60 mV over the
* replica's, so the fold node sits that far under vref_n and the input pair keeps its Vds at
* ff 125 C, where the low-Vt |Vgs| is only 0.24 V; fold pole 1.2 GHz (boost bench, tt)
xmncp out_p vb_nc fp vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=2 mult=2
xmncn out_n vb_nc fn vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.5 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=2 mult=2
* PMOS cascodes and loads, 60 uA, gm/ID 12: gm ro about 57 each
xmpcp out_p vb_pc up vdd sky130_fd_pr__pfet_01v8 w=45.6 l=0.5 nf=6 ad=8.816 as=8.816 pd=63.12 ps=63.12
xmpcn out_n vb_pc un vdd sky130_fd_pr__pfet_01v8 w=45.6 l=0.5 nf=6 ad=8.816 as=8.816 pd=63.12 ps=63.12
xmplp up vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=6 ad=8.7 as=8.7 pd=62.32 ps=62.32
xmpln un vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=6 ad=8.7 as=8.7 pd=62.32 ps=62.32
* CM control: compares the input CM with vref and sets part of the fold sinks (xmcp, xmcn): an
* xn CM rise adds sink current and lowers gn, which lowers xn. 60 uA tail, half the fold
* current, so the xn common mode that the main OTA's slewing moves comes back fast (0.01 %
* settling 33.7 to 30.6 ns at tt against 60 uA of fixed sinks more); narrow sense devices on
* in_p, in_n (their |Vgs| lifts tc) against a double device on vref; the vref side (30 uA)
* feeds the wide low-Vt diode cmc (low Vgs, so the sense and vref devices keep their Vds at
* ff 125 C), mirrored 1:2 into each fold node
xmct tc vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=6 mult=6
xmcsp cmd in_p tc tc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
xmcsn cmd in_n tc tc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
xmcr cmc vref tc tc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xmcd cmc cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8
* matching diode under the sense devices: both sides see the same Vds (no DIBL offset)
xmcd2 cmd cmd vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8
.ends boost_n
