* ota_main: NMOS-input telescopic cascode, fully differential, sky130A 1.8 V devices.
* Ports: vdd vss inp inn outp outn xn_p xn_n gn_p gn_n xp_p xp_n gp_p gp_n vcmfb vb_tail vb_p
*  inp drives xn_p; the NMOS cascode with gate gn_p and source xn_p drives outn; the PMOS
*  cascode with gate gp_p and source xp_p also drives outn (the inp side); likewise _n to outp.
*  inp rising pulls outn down: outp - outn = +A (inp - inn).
*  gn_p, gn_n are driven by boost_n (holds xn at vref_n, xn 0.33 V at tt); gp_p, gp_n by
*  boost_p (holds xp at vref_p, xp VDD - 0.22 V at tt). gn 1.08 V, gp 1.16 V at tt.
*  Tail: fixed half on vb_tail (80 uA), CMFB half on vcmfb (80 uA at vcmfb = vb_cmref of bias,
*  0.69 V at tt; the ac bench reads vcmfb - vb_cmref = 0.3 mV). An output CM rise must raise vcmfb: more tail current pulls the outputs down.
*  Sizes from the gm/ID tables (tables/nfet_01v8_*.csv, pfet_01v8_*.csv) and op-point sweeps.
.subckt ota_main vdd vss inp inn outp outn xn_p xn_n gn_p gn_n xp_p xp_n gp_p gp_n vcmfb
+ vb_tail vb_p
* input pair, 4 units a side for a common centroid (fingers of 4.5 um as the vcmi replica): 80 uA a side, 2.2 uA/um, L 0.5: gm/ID 16,
* gm1 = 1.3 mS sets f_u; gm ro 31 at Vds 0.2 V; Vdsat 0.1 V (tt), 0.12 V (ss 125 C)
xm1p1 xn_p inp tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=2 ad=1.958 as=1.958 pd=14.37 ps=14.37
xm1p2 xn_p inp tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=2 ad=1.958 as=1.958 pd=14.37 ps=14.37
xm1p3 xn_p inp tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=2 ad=1.958 as=1.958 pd=14.37 ps=14.37
xm1p4 xn_p inp tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=2 ad=1.958 as=1.958 pd=14.37 ps=14.37
xm1n1 xn_n inn tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=2 ad=1.958 as=1.958 pd=14.37 ps=14.37
xm1n2 xn_n inn tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=2 ad=1.958 as=1.958 pd=14.37 ps=14.37
xm1n3 xn_n inn tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=2 ad=1.958 as=1.958 pd=14.37 ps=14.37
xm1n4 xn_n inn tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=2 ad=1.958 as=1.958 pd=14.37 ps=14.37
* NMOS cascodes: 80 uA, gm/ID 16, L 0.5: gm ro about 60 at Vds 0.57 V; Cgg about 90 fF is
* boost_n's C_La
xm3p outn gn_p xn_p vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4 ad=6.525 as=6.525 pd=46.45 ps=46.45
xm3n outp gn_n xn_n vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=4 ad=6.525 as=6.525 pd=46.45 ps=46.45
* PMOS cascodes, low Vt so that gp (1.16 V at tt) sits inside boost_p's output range:
* 80 uA, 0.95 uA/um, L 0.35: gm/ID 12, Vdsat 0.12 V; short L keeps Cgg (boost_p's C_La) near
* 95 fF and the xp node fast; gm ro only 8, the booster supplies the gain
xm5p outn gp_p xp_p vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=7 ad=13.92 as=13.92 pd=98.32 ps=98.32
xm5n outp gp_n xp_n vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=7 ad=13.92 as=13.92 pd=98.32 ps=98.32
* PMOS loads on vb_p (fingers of 7.5 um as the bias replica): 80 uA, 1.33 uA/um,
* L 0.5: gm/ID 12, gm ro 57 at Vds 0.22 V
xm7p xp_p vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=9.787 as=9.787 pd=70.11 ps=70.11
xm7n xp_n vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=9.787 as=9.787 pd=70.11 ps=70.11
* tail, fixed half (fingers of 12.5 um as the bias replica): 80 uA, 0.8 uA/um, L 0.5: gm/ID 20 at tt, Vdsat 0.07 V at Vds 0.14 V
xmtf tail vb_tail vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=8 ad=16.31 as=16.31 pd=115.1 ps=115.1
* tail, CMFB half on vcmfb (8 copies of the 6.25 um vb_cmref replica): 80 uA, 1.6 uA/um, L 0.25: gm/ID 20, gm 1.6 mS, Cgg about 60 fF
xmtc tail vcmfb vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.25 nf=1 ad=1.812 as=1.812 pd=13.08 ps=13.08 m=8 mult=8
* added load, MIM 0.8 pF a side (20 x 20 um): C_Leff about 2.1 pF in the hold; lowers the hold
* noise (6.8e-8 to 3.6e-8 V2 at tt 125 C, P_hold of the noise bench) and f_u to 88 MHz (tt),
* 74 MHz (ss 125 C): beta f_u 66 MHz against the 42 MHz floor
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends ota_main
