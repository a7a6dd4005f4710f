* core_boost: booster loop phase margins of ota_core alone (drawn and extracted, or schematic), Tian's double injection
* Each booster loop is broken between its drive pin (bn, bp) and its cascode-gate pin (gn, gp)
* by a voltage probe (+ at the gate side) and a current injected into the gate side, in
* differential mode; the other loop stays closed (design review L4: the drawn core has the two
* pins apart, so the break lies before the fork to the cascode gate and C_U).
* T = -1/(1 - 1/(2 (Iv Vc - Vv Ic) + Vv + Ic)); pm = 180 + phase(T) at the last fall of |T|
* through 1 (boost_p's |T| at ff_hot dips under 1 near 2 kHz and rises to 27 dB by 1 MHz), in
* (-180, 180].
* Node voltages only, so that it runs on the extracted core. The main OTA sits as in the ac
* bench: 1 GH DC paths from the outputs set its inputs at vcmi, a DC-only servo holds its
* output CM at vcm; 1.5 pF a side. Figures: pm_n_deg, pm_p_deg, the loops' crossings and DC
* loop gains, each booster's gain |bn/xn| at 1 Hz, and the output CM error (mV) as a figure of
* its own; the loop figures are withheld only if the servo leaves the output CM more than 1 mV
* off vcm (the bench's own operating point void).
.include ../ip/ota_core.sp
.include ../ip/bias.sp
vdd vdd 0 {vdd}
vcm vcm 0 0.9
iref vdd iref 10u
xb vdd 0 iref vcmi vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc vb_cmref bias
xo vdd 0 inp inn outp outn vcmfb bn_p bn_n gn_p gn_n bp_p bp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core
clp outp 0 1.5p
cln outn 0 1.5p
bfp fp 0 v = v(outn) + v(vcmi) - v(vcm)
bfn fn 0 v = v(outp) + v(vcmi) - v(vcm)
lfp fp inp 1e9
lfn fn inn 1e9
bcm cms 0 v = v(vb_cmref) + 100 * (0.5 * (v(outp) + v(outn)) - v(vcm))
lcm cms vcmfb 1e9
ccm vcmfb 0 1
vnp gn_p bn_p dc 0 ac 0
vnn gn_n bn_n dc 0 ac 0
inp 0 gn_p dc 0 ac 0
inn 0 gn_n dc 0 ac 0
vpp gp_p bp_p dc 0 ac 0
vpn gp_n bp_n dc 0 ac 0
ipp 0 gp_p dc 0 ac 0
ipn 0 gp_n dc 0 ac 0
.control
set num_threads=1
op
let cm_mv = 1000 * (0.5 * (v(outp) + v(outn)) - 0.9)
set cm0 = "$&cm_mv"
echo "xn_p $&v(xo.xn_p) V, vref_n $&v(vref_n) V, gn_p $&v(gn_p) V; xp_p $&v(xo.xp_p) V, vref_p $&v(vref_p) V, gp_p $&v(gp_p) V"
set void = 0
if abs(cm_mv) > 1
  set void = 1
  echo "the DC servo leaves the output CM off vcm by more than 1 mV: no loop figures"
end
* ---- boost_n loop: voltage run, then current run
alter vnp ac = 1
alter vnn ac = -1
ac dec 20 1 100g
let vv = 0.5 * (v(gn_p) - v(gn_n))
let iv = 0.5 * (i(vnp) - i(vnn))
let abn = (v(bn_p) - v(bn_n)) / (v(xo.xn_p) - v(xo.xn_n))
let abn_db = db(abn)
meas ac a_bn find abn_db at = 1
set a_bn = "$&a_bn"
set pvn = "$curplot"
alter vnp ac = 0
alter vnn ac = 0
alter inp ac = 1
alter inn ac = -1
ac dec 20 1 100g
let vc = 0.5 * (v(gn_p) - v(gn_n))
let ic = 0.5 * (i(vnp) - i(vnn))
let tn = -1 / (1 - 1 / (2 * ({$pvn}.iv * vc - {$pvn}.vv * ic) + {$pvn}.vv + ic))
let tn_db = db(tn)
let tn_ph = 180 / pi * cph(tn)
meas ac tn0 find tn_db at = 1
meas ac fcn when tn_db = 0 fall = last
meas ac phn find tn_ph at = fcn
let pm_n = 180 + phn
* the phase is unwrapped from 1 Hz: bring the margin into (-180, 180]
let pm_n = pm_n - 360 * floor((pm_n + 180) / 360)
let fcn_mhz = fcn / 1e6
set pm_n = "$&pm_n"
set fcn = "$&fcn_mhz"
set tn0 = "$&tn0"
alter inp ac = 0
alter inn ac = 0
* ---- boost_p loop: voltage run, then current run
alter vpp ac = 1
alter vpn ac = -1
ac dec 20 1 100g
let vv = 0.5 * (v(gp_p) - v(gp_n))
let iv = 0.5 * (i(vpp) - i(vpn))
let abp = (v(bp_p) - v(bp_n)) / (v(xo.xp_p) - v(xo.xp_n))
let abp_db = db(abp)
meas ac a_bp find abp_db at = 1
set a_bp = "$&a_bp"
set pvp = "$curplot"
alter vpp ac = 0
alter vpn ac = 0
alter ipp ac = 1
alter ipn ac = -1
ac dec 20 1 100g
let vc = 0.5 * (v(gp_p) - v(gp_n))
let ic = 0.5 * (i(vpp) - i(vpn))
let tp = -1 / (1 - 1 / (2 * ({$pvp}.iv * vc - {$pvp}.vv * ic) + {$pvp}.vv + ic))
let tp_db = db(tp)
let tp_ph = 180 / pi * cph(tp)
meas ac tp0 find tp_db at = 1
meas ac fcp when tp_db = 0 fall = last
meas ac php find tp_ph at = fcp
let pm_p = 180 + php
let pm_p = pm_p - 360 * floor((pm_p + 180) / 360)
let fcp_mhz = fcp / 1e6
set pm_p = "$&pm_p"
set fcp = "$&fcp_mhz"
set tp0 = "$&tp0"
echo "cm_err_mv = $cm0"
if $void = 0
  echo "pm_n_deg = $pm_n"
  echo "pm_p_deg = $pm_p"
  echo "fc_n_mhz = $fcn"
  echo "fc_p_mhz = $fcp"
  echo "t0_n_db = $tn0"
  echo "t0_p_db = $tp0"
  echo "a_bn_db = $a_bn"
  echo "a_bp_db = $a_bp"
end
.endc
.end
