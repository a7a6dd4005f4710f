* ota_main: NMOS-input telescopic cascode, fully differential
* Ports: vdd vss inp inn outp outn xn_p xn_n gn_p gn_n xp_p xp_n gp_p gp_n vcmfb vb_tail vb_p
*  sky130A 1.8 V devices; sizes from the gm/ID tables (tables/nfet_01v8_*.csv, pfet_01v8_*.csv)
*  and op-point sweeps. outp - outn = +A (inp - inn); the _p internal nodes are the inp side.
*  Levels, signal path, impedance level: docs/design_notes.md, section ota_main.
.subckt ota_main vdd vss inp inn outp outn xn_p xn_n gn_p gn_n xp_p xp_n gp_p gp_n vcmfb
+ vb_tail vb_p
* input pair, 4 units a side for a common centroid (fingers of 4.5 um as the vcmi replica):
* 160 uA a side, 2.2 uA/um, L 0.5: gm/ID 16, gm1 = 2.6 mS sets f_u with C_Leff; gm ro 31
xm1p1 xn_p inp tail vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=4 ad=3.916 as=3.916 pd=28.74 ps=28.74
xm1p2 xn_p inp tail vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=4 ad=3.916 as=3.916 pd=28.74 ps=28.74
xm1p3 xn_p inp tail vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=4 ad=3.916 as=3.916 pd=28.74 ps=28.74
xm1p4 xn_p inp tail vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=4 ad=3.916 as=3.916 pd=28.74 ps=28.74
xm1n1 xn_n inn tail vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=4 ad=3.916 as=3.916 pd=28.74 ps=28.74
xm1n2 xn_n inn tail vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=4 ad=3.916 as=3.916 pd=28.74 ps=28.74
xm1n3 xn_n inn tail vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=4 ad=3.916 as=3.916 pd=28.74 ps=28.74
xm1n4 xn_n inn tail vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=4 ad=3.916 as=3.916 pd=28.74 ps=28.74
* NMOS cascodes, gates gn from boost_n: 160 uA, gm/ID 16, L 0.5: gm ro about 60 at
* Vds 0.57 V; Cgg about 180 fF is boost_n's C_La
xm3p outn gn_p xn_p vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=8 ad=13.05 as=13.05 pd=92.9 ps=92.9
xm3n outp gn_n xn_n vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=8 ad=13.05 as=13.05 pd=92.9 ps=92.9
* PMOS cascodes, gates gp from boost_p, low Vt so that gp (1.15 V at tt) sits inside boost_p's
* output range: 160 uA, 0.95 uA/um, L 0.35: gm/ID 12, Vdsat 0.12 V; short L keeps Cgg
* (boost_p's C_La) near 190 fF and the xp node fast; gm ro only 8, the booster supplies the
* gain. At ff 125 C |Vgs| is only 0.15 V and gp rises to 1.53 V, where boost_p's PMOS
* cascodes leave saturation
xm5p outn gp_p xp_p vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=0.35 nf=14 ad=27.84 as=27.84 pd=196.64 ps=196.64
xm5n outp gp_n xp_n vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=0.35 nf=14 ad=27.84 as=27.84 pd=196.64 ps=196.64
* PMOS loads on vb_p (fingers of 7.5 um as the bias replica): 160 uA, 1.33 uA/um,
* L 0.5: gm/ID 12, gm ro 57 at Vds 0.22 V
xm7p xp_p vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=16 ad=19.574 as=19.574 pd=140.22 ps=140.22
xm7n xp_n vb_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=16 ad=19.574 as=19.574 pd=140.22 ps=140.22
* tail, fixed half (fingers of 12.5 um as the bias replica): 160 uA, 0.8 uA/um, L 0.5: gm/ID 20
* at tt, Vdsat 0.07 V at Vds 0.14 V
xmtf tail vb_tail vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=16 ad=32.62 as=32.62 pd=230.2 ps=230.2
* tail, CMFB half on vcmfb (16 copies of the 6.25 um vb_cmref replica): 160 uA at
* vcmfb = vb_cmref of bias (0.69 V at tt), 1.6 uA/um, L 0.25: gm/ID 20, gm 3.2 mS, Cgg about
* 120 fF. An output CM rise must raise vcmfb: more tail current pulls the outputs down
xmtc tail vcmfb vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.25 nf=1 ad=1.812 as=1.812 pd=13.08 ps=13.08 m=16 mult=16
* added load, MIM 3.25 pF a side (four 20 x 20 um units): C_Leff about 4.7 pF in the hold with
* the 1 pF converter load; sets the hold noise with the doubled gm1 (impedance level twice the
* first cut's at the same f_u)
xcop1 outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcop2 outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcop3 outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcop4 outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon1 outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon2 outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon3 outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon4 outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends ota_main
