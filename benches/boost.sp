* boost: loop gain and phase margin of boost_n and boost_p in ota_core, with C_U, by Tian's double injection
* Each booster loop is broken between its drive pin (bn, bp) and the cascode-gate pin (gn, gp)
* by a voltage probe (+ at the gate side) and a current injected into the gate side, in
* differential mode (opposite signs on the two sides); the other booster loop stays closed.
* T = -1/(1 - 1/(2 (Iv Vc - Vv Ic) + Vv + Ic)) with Vv, Iv from the voltage run and Vc, Ic from
* the current run (half-differences of the two sides); pm = 180 + phase(T) at |T| = 1.
* f'_ua, the booster's unity-gain frequency without C_U (reference paper, section 4.2), is taken
* from the operating point as g_ma1 / (2 pi C_La): g_ma1 = gm of one booster input device,
* C_La = Cgg of the cascode device it drives (the paper's C_GS3 + C_GD3; the booster's own
* output capacitance, about 10-20 fF, is left out). A crossing of |v(b)/v(x)| is not used: in
* the loop the ratio has a feedthrough floor above 0 dB for boost_n.
* The main OTA sits as in the ac bench: 1 GH DC paths from the outputs set its inputs at vcmi,
* a DC-only servo holds its output CM at vcm; 1.5 pF a side.
.include ../ip/ota_core.sp
.include ../ip/bias.sp
vdd vdd 0 {vdd}
vcm vcm 0 0.9
* ---- the OTA with C_U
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
* probes of the boost_n loop (dc offsets dn for the sign check) and of the boost_p loop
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
set failed = 0
* ---- operating point: main stack and booster devices in saturation
op
let vocm = 0.5 * (v(outp) + v(outn))
echo "xn_p $&v(xo.xn_p) xn_n $&v(xo.xn_n) vref_n $&v(vref_n); xp_p $&v(xo.xp_p) xp_n $&v(xo.xp_n) vref_p $&v(vref_p)"
echo "gn_p $&v(gn_p) gp_p $&v(gp_p); output CM $&vocm"
let mn = 0
let sv = @m.xo.xmain.xmtf.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmain.xmtf.msky130_fd_pr__nfet_01v8[vdsat]
let mn = sv
let sv = @m.xo.xmain.xm1p1.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmain.xm1p1.msky130_fd_pr__nfet_01v8[vdsat]
let mn = min(mn, sv)
let sv = @m.xo.xmain.xm3p.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmain.xm3p.msky130_fd_pr__nfet_01v8[vdsat]
let mn = min(mn, sv)
let sv = abs(@m.xo.xmain.xm5p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmain.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mn = min(mn, sv)
let sv = abs(@m.xo.xmain.xm7p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xmain.xm7p.msky130_fd_pr__pfet_01v8[vdsat])
let mn = min(mn, sv)
echo "main stack: least Vds - Vdsat $&mn V"
* boost_n: tail, cascode of tail, input, fold sink, NMOS cascode, PMOS cascode, PMOS load
let bn = abs(@m.xo.xbn.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xbn.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let sv = abs(@m.xo.xbn.xmtc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xbn.xmtc.msky130_fd_pr__pfet_01v8[vdsat])
let bn = min(bn, sv)
let sv = abs(@m.xo.xbn.xmip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xbn.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bn = min(bn, sv)
let sv = @m.xo.xbn.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xbn.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let bn = min(bn, sv)
let sv = @m.xo.xbn.xmncp.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xbn.xmncp.msky130_fd_pr__nfet_01v8[vdsat]
let bn = min(bn, sv)
let sv = abs(@m.xo.xbn.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xbn.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
let bn = min(bn, sv)
let sv = abs(@m.xo.xbn.xmplp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xbn.xmplp.msky130_fd_pr__pfet_01v8[vdsat])
let bn = min(bn, sv)
echo "boost_n: least Vds - Vdsat $&bn V"
* boost_p: tail, cascode of tail, input, fold source, PMOS cascode, NMOS cascode, NMOS load
let bp = @m.xo.xbp.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xbp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let sv = @m.xo.xbp.xmtc.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xbp.xmtc.msky130_fd_pr__nfet_01v8[vdsat]
let bp = min(bp, sv)
let sv = @m.xo.xbp.xmip.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xbp.xmip.msky130_fd_pr__nfet_01v8[vdsat]
let bp = min(bp, sv)
let sv = abs(@m.xo.xbp.xmsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xbp.xmsp.msky130_fd_pr__pfet_01v8[vdsat])
let bp = min(bp, sv)
let sv = abs(@m.xo.xbp.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xbp.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
let bp = min(bp, sv)
let sv = @m.xo.xbp.xmncp.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xbp.xmncp.msky130_fd_pr__nfet_01v8[vdsat]
let bp = min(bp, sv)
let sv = @m.xo.xbp.xmnlp.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xbp.xmnlp.msky130_fd_pr__nfet_01v8[vdsat]
let bp = min(bp, sv)
echo "boost_p: least Vds - Vdsat $&bp V"
if mn < 0
  set failed = 1
  echo "main stack device out of saturation"
end
if bn < 0
  set failed = 1
  echo "boost_n device out of saturation"
end
if bp < 0
  set failed = 1
  echo "boost_p device out of saturation"
end
if abs(vocm - 0.9) > 1e-3
  set failed = 1
  echo "output CM off VCM by more than 1 mV"
end
let gma_n = @m.xo.xbn.xmip.msky130_fd_pr__pfet_01v8_lvt[gm]
let cla_n = @m.xo.xmain.xm3p.msky130_fd_pr__nfet_01v8[cgg]
let gma_p = @m.xo.xbp.xmip.msky130_fd_pr__nfet_01v8[gm]
let cla_p = @m.xo.xmain.xm5p.msky130_fd_pr__pfet_01v8_lvt[cgg]
let fua_n_mhz = gma_n / (2 * pi * cla_n) / 1e6
let fua_p_mhz = gma_p / (2 * pi * cla_p) / 1e6
set fua_n = "$&fua_n_mhz"
set fua_p = "$&fua_p_mhz"
echo "boost_n: g_ma1 $&gma_n S, C_La (Cgg of the NMOS cascode) $&cla_n F"
echo "boost_p: g_ma1 $&gma_p S, C_La (Cgg of the PMOS cascode) $&cla_p F"
let xn0 = v(xo.xn_p)
let bn0 = v(bn_p)
let xp0 = v(xo.xp_p)
let bp0 = v(bp_p)
set xn0 = "$&xn0"
set bn0 = "$&bn0"
set xp0 = "$&xp0"
set bp0 = "$&bp0"
* ---- sign check (design review O3): raise gn_p by 1 mV and gn_n by -1 mV through the
* probes; the cascode lifts xn_p, and boost_n must answer by lowering its drive bn_p
alter vnp dc = 1m
alter vnn dc = -1m
op
let dxn = v(xo.xn_p) - $xn0
let dbn = v(bn_p) - $bn0
echo "sign check n: dxn_p $&dxn V, dbn_p $&dbn V"
set sgn = 0
if dxn > 0
  if dbn < 0
    set sgn = 1
  end
end
alter vnp dc = 0
alter vnn dc = 0
alter vpp dc = 1m
alter vpn dc = -1m
op
let dxp = v(xo.xp_p) - $xp0
let dbp = v(bp_p) - $bp0
echo "sign check p: dxp_p $&dxp V, dbp_p $&dbp V"
set sgp = 0
if dxp > 0
  if dbp < 0
    set sgp = 1
  end
end
alter vpp dc = 0
alter vpn dc = 0
* ---- boost_n loop: voltage run (ac1), then current run (ac2)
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
meas ac fcn when tn_db = 0 fall = 1
meas ac phn find tn_ph at = fcn
let pm_n = 180 + phn
let fcn_mhz = fcn / 1e6
set pm_n = "$&pm_n"
set fcn = "$&fcn_mhz"
set tn0 = "$&tn0"
alter inp ac = 0
alter inn ac = 0
* ---- boost_p loop: voltage run (ac3), then current run (ac4)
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
meas ac fcp when tp_db = 0 fall = 1
meas ac php find tp_ph at = fcp
let pm_p = 180 + php
let fcp_mhz = fcp / 1e6
set pm_p = "$&pm_p"
set fcp = "$&fcp_mhz"
set tp0 = "$&tp0"
* ---- figures
if $failed = 0
  echo "boost_n loop: T(1 Hz) $tn0 dB, crossing $fcn MHz"
  echo "boost_p loop: T(1 Hz) $tp0 dB, crossing $fcp MHz"
  echo "pm_n_deg = $pm_n"
  echo "pm_p_deg = $pm_p"
  echo "a_bn_db = $a_bn"
  echo "a_bp_db = $a_bp"
  echo "fua_n_mhz = $fua_n"
  echo "fua_p_mhz = $fua_p"
  if $sgn = 1
    echo "sign_n = 1"
  else
    echo "sign check n failed: bn_p does not fall when xn_p rises"
  end
  if $sgp = 1
    echo "sign_p = 1"
  else
    echo "sign check p failed: bp_p does not fall when xp_p rises"
  end
else
  echo "no figures: a device is out of saturation or the output CM is off (see above)"
end
.endc
.end
