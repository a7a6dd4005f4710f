* model_slew: open-loop slewing and booster recovery of ota_core in the hold's environment, for
* the parameters of the real-number model (rtl/th_model.sv; run by python/model_bench.py)
* The hold as benches/hold_dc.inc builds it (th_hold_env: bias, the hold's switch network with
* the flip switches on and Cs from each output to a Cs top plate, cmfb_sc static in the hold,
* the converter's 1 pF a side, the DC-only CM servo), so each OTA output carries the hold's
* load. The loop is opened at the OTA inputs: the network's Cs top plates (xin_p, xin_n) keep
* their 1 GH DC paths and get the OTA's input capacitance as a capacitor {cp} (the noise
* bench's Cp, passed in by the model bench), and the OTA's inputs are driven by ideal sources.
* The OTA's input DC comes from a unity DC feedback (1 GH into a node held by 1 F, as in the ac
* bench): the operating point is the OTA's own balance (vod near 0, offset included) and the
* transient sees it frozen. On it sits the drive vid(t): 0 to {vbig} at 2 ns (0.2 ns edge),
* back to 0 at 2 ns + {tw} (0.2 ns edge); {vbig} is the differential input with which the hold
* starts (beta x the step), {tw} the slewing time, both from the model bench.
*   slewing: vod ramps at the slew rate I_slew / C_Leff
*   after the return to balance: vod still moves at dvod/dt = I_d(t) / C_Leff, the current of
*   the recovering cascode and booster nodes (design review R6)
* C_Leff, the differential load a side (the hold's load with Cs in series with Cp), from an AC
* run at 10 MHz with the inputs held (slew_cl.txt).
* Written for the model bench (python/model_bench.py): slew.dat (time, vod, vid, vxn, vgn, vxp,
* vgp), slew_op.txt (output CM off VCM and vod at the operating point, mV), slew_cl.txt.
.include hold_dc.inc
.param cp=200f
.param vbig=0.6
.param tw=10n
vsup vdd 0 {vdd}
vvcm vcm 0 0.9
iref vdd iref 10u
xenv vdd 0 vcm iref outp outn xin_p xin_n vcmfb vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc
+ th_hold_env
* the OTA's input capacitance on the network side of the opened loop
ccp_p xin_p 0 {cp}
ccp_n xin_n 0 {cp}
xota vdd 0 oin_p oin_n outp outn vcmfb gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core
* unity DC feedback to the OTA's inputs (inp drives outn), frozen in the transient by 1 F
bfp fp 0 v = v(outn) + v(xenv.vcmi) - v(vcm)
bfn fn 0 v = v(outp) + v(xenv.vcmi) - v(vcm)
lfp fp dp 1e9
lfn fn dn 1e9
cdp dp 0 1
cdn dn 0 1
vid vid 0 pwl(0 0 2n 0 2.2n {vbig} {2n + tw} {vbig} {2.2n + tw} 0)
binp oin_p 0 v = v(dp) + 0.5 * v(vid)
binn oin_n 0 v = v(dn) - 0.5 * v(vid)
* C_Leff probe: a differential AC current into the outputs (0 A at DC and in the transient);
* with the OTA's inputs held by the 1 F nodes, vod/i = 1/(j w C_Leff) at 10 MHz, C_Leff a side
iac_p 0 outp dc 0 ac 0.5
iac_n 0 outn dc 0 ac -0.5
.nodeset v(outp)=0.9 v(outn)=0.9
.nodeset v(xin_p)=0.868 v(xin_n)=0.868 v(vcmfb)=0.69 v(gn_p)=1.081 v(gn_n)=1.081 v(gp_p)=1.148
+ v(gp_n)=1.148 v(xota.xn_p)=0.327 v(xota.xn_n)=0.327 v(xota.xp_p)=1.582 v(xota.xp_n)=1.582
.control
set num_threads=1
option reltol=1e-5
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vid) v(vcm) v(xota.xn_p) v(gn_p) v(xota.xp_p) v(gp_p) v(xin_p) v(xin_n)
+ v(xenv.vcmi) v(oin_p) v(oin_n)
op
let ocm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let od_mv = 1000 * (v(outp) - v(outn))
echo "op: output CM $&ocm_mv mV off VCM, vod $&od_mv mV"
print ocm_mv od_mv > slew_op.txt
ac lin 1 10meg 10meg
let cleff = real(-1 / (2 * pi * frequency * imag(v(outp) - v(outn))))
print cleff > slew_cl.txt
tran 0.02n 260n 0 0.02n
let vod = v(outp) - v(outn)
let vxn = v(xota.xn_p)
let vgn = v(gn_p)
let vxp = v(xota.xp_p)
let vgp = v(gp_p)
wrdata slew.dat vod vid vxn vgn vxp vgp
.endc
.end
