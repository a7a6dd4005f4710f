* hold_dc.inc: th_core's switch network in the hold state as a DC circuit, for the .op, .ac
* and .noise benches (loop, noise). Bench-only.
* In the hold (p2 high; p1, p1e, rst low) the switches that are off are the real sw_boot cells
* with on = 0, and cmfb_sc is the real cell with its phases static (Cp from the outputs to
* vcmfb, the Cc plates on the outputs, s and sr open; each gets a 1 GH DC path, s to sr and sr
* to vcm, so the CM amplifier sits at its balance: open at AC). The two flip switches are on: in a transient their gates sit
* at v(in) + k VDD from the boot capacitor's charge, which has no DC value (a capacitor alone
* holds that node). Here each is the sw_boot main device (nfet_01v8 w = 3, l = 0.15) with its
* gate held at v(in) + 0.9 VDD by an ideal source: the stand-in for the charged boot
* capacitor (boosted Vgs 1.58-1.65 V at tt and ss_cold, benches/switches.sp). Sizes follow
* th_sw and th_flip in ip/th_core.sp (tests/test_netlists.py compares them). A flat copy, not
* th_sw itself: with th_sw instanced here the noise deck (then with two OTA copies) failed to
* converge at tt (docs/failures.md).
* The OTA inputs get their DC path in the deck (1 GH to vcmi, design review O2).
.subckt th_hold_dc vdd vss inp inn outp outn xin_p xin_n vcmi vcm vb_n vcmfb
xs_p vdd vss inp bpl_p vss sw_boot w=8 cb=250f
xs_n vdd vss inn bpl_n vss sw_boot w=8 cb=250f
xcs_p xin_n bpl_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs_n xin_p bpl_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xmf_p outp gf_p bpl_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmf_n outn gf_n bpl_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
bgf_p gf_p vss v = v(bpl_p, vss) + 0.9 * v(vdd, vss)
bgf_n gf_n vss v = v(bpl_n, vss) + 0.9 * v(vdd, vss)
xt_p vdd vss vcmi xin_p vss sw_boot w=1.5 cb=100f
xt_n vdd vss vcmi xin_n vss sw_boot w=1.5 cb=100f
xr_o vdd vss outp outn vss sw_boot w=1.5 cb=100f
xrin_pn xin_p vss vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin_pp xin_p vdd vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin_nn xin_n vss vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin_np xin_n vdd vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cmfb_sc in the hold: p1 = p1e = 0, p1b = p1eb = 1, p2 = 1, p2b = 0, rst = 0, rstb = 1
xcmfb vdd vss outp outn vcm vb_n vcmfb vss vdd vss vdd vdd vss vss vdd cmfb_sc
lcm_s xcmfb.s xcmfb.sr 1G
lcm_sr xcmfb.sr vcm 1G
.ends th_hold_dc

* th_hold_env: everything of th_core in the hold but the OTA, for the DC benches: bias, the
* hold network, the converter's 1 pF load a side, each OTA input's DC path (1 GH from the
* output that feeds it through Cs, in series with V(vcmi) - V(vcm): the input CM is vcmi and
* the DC loop closes as the hold's charge closes it; open at AC: design review O1, O2), and a
* DC-only CM servo on vcmfb (the SC CMFB's settled charge; open at AC). The OTA connects to
* xin_p, xin_n (its inputs), outp, outn (its outputs) and the bias pins.
.subckt th_hold_env vdd vss vcm iref outp outn xin_p xin_n vcmfb vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc
vinp inp vss 0.9
vinn inn vss 0.9
xbias vdd vss iref vcmi vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc vb_cmref bias
xnet vdd vss inp inn outp outn xin_p xin_n vcmi vcm vb_n vcmfb th_hold_dc
cl_p outp vss 1p
cl_n outn vss 1p
bdc_n dcn vss v = v(outp, vss) + v(vcmi, vss) - v(vcm, vss)
bdc_p dcp vss v = v(outn, vss) + v(vcmi, vss) - v(vcm, vss)
lin_n xin_n dcn 1G
lin_p xin_p dcp 1G
* gain 30: at 100 the operating point of the OTA at twice the first cut's impedance level was
* found by no gmin or source stepping (loop bench, tt); the CM error is then 0.01 mV at tt
bcm cms vss v = v(vb_cmref, vss) + 30 * ((v(outp, vss) + v(outn, vss)) / 2 - v(vcm, vss))
lcm cms vcmfb 1G
.ends th_hold_env

* th_track_dc: th_core's switch network in the track (p1, p1e high; p2, rst low) as a DC
* circuit, for the CM loop's track-phase bench (cm_loop_track). Bench-only. The switches that
* are on (sampling, top plate, output short) are each the sw_boot main device (nfet_01v8,
* l = 0.15, th_sw's widths) with its gate held at v(in) + 0.9 VDD by an ideal source, the
* stand-in for the charged boot capacitor, as th_hold_dc's flip switches; the flip switches and
* the rst gates are off; cmfb_sc is the real cell in its track state (s on the outputs, sr and
* every plate on vcm). Sizes follow th_sw and th_flip in ip/th_core.sp.
.subckt th_track_dc vdd vss inp inn outp outn xin_p xin_n vcmi vcm vb_n vcmfb
xms_p inp gs_p bpl_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_n inn gs_n bpl_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
bgs_p gs_p vss v = v(inp, vss) + 0.9 * v(vdd, vss)
bgs_n gs_n vss v = v(inn, vss) + 0.9 * v(vdd, vss)
xcs_p xin_n bpl_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs_n xin_p bpl_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xf_p vdd vss outp bpl_p vss sw_boot w=3 cb=150f
xf_n vdd vss outn bpl_n vss sw_boot w=3 cb=150f
xmt_p vcmi gt_p xin_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmt_n vcmi gt_n xin_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
bgt_p gt_p vss v = v(vcmi, vss) + 0.9 * v(vdd, vss)
bgt_n gt_n vss v = v(vcmi, vss) + 0.9 * v(vdd, vss)
xmr_o outp gr_o outn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
bgr_o gr_o vss v = v(outp, vss) + 0.9 * v(vdd, vss)
xrin_pn xin_p vss vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin_pp xin_p vdd vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin_nn xin_n vss vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin_np xin_n vdd vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cmfb_sc in the track: p1 = p1e = 1, p1b = p1eb = 0, p2 = 0, p2b = 1, rst = 0, rstb = 1
xcmfb vdd vss outp outn vcm vb_n vcmfb vdd vss vdd vss vss vdd vss vdd cmfb_sc
.ends th_track_dc

* th_track_env: th_hold_env's bias, loads and DC-only CM servo around th_track_dc (inputs at
* 0.9 V, the OTA inputs on vcmi through the top-plate switches)
.subckt th_track_env vdd vss vcm iref outp outn xin_p xin_n vcmfb vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc
vinp inp vss 0.9
vinn inn vss 0.9
xbias vdd vss iref vcmi vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc vb_cmref bias
xnet vdd vss inp inn outp outn xin_p xin_n vcmi vcm vb_n vcmfb th_track_dc
cl_p outp vss 1p
cl_n outn vss 1p
bcm cms vss v = v(vb_cmref, vss) + 30 * ((v(outp, vss) + v(outn, vss)) / 2 - v(vcm, vss))
lcm cms vcmfb 1G
.ends th_track_env
