* ac: open-loop differential gain of ota_core with bias, outputs at VCM and parked at +/-0.3 V a side
* Each OTA input's DC path is 1 GH from a source of V(out, opposite side) + V(vcmi) - V(vcm)
* (+ park offset), so the input CM sits at vcmi (design review O1); AC enters through 1 F.
* Output CM held at vcm by a DC-only servo on vcmfb (bench-only stand-in for cmfb_sc; at AC
* vcmfb is held by 1 F). Load 1 pF a side plus 0.5 pF for the flip-around network.
.include ../ip/ota_core.sp
.include ../ip/bias.sp
vdd vdd 0 {vdd}
iref vdd iref 10u
vcm vcm 0 0.9
xb vdd 0 iref vcmi vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc vb_cmref bias
xo vdd 0 inp inn outp outn vcmfb gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core
clp outp 0 1.5p
cln outn 0 1.5p
* DC feedback (inp drives outn) with park offsets vpkp, vpkn: outp - outn = vpkp - vpkn
vpkp pkp 0 dc 0
vpkn pkn 0 dc 0
bfp fp 0 v = v(outn) + v(vcmi) - v(vcm) + v(pkp)
bfn fn 0 v = v(outp) + v(vcmi) - v(vcm) + v(pkn)
lfp fp inp 1e9
lfn fn inn 1e9
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
cip acp inp 1
cin acn inn 1
* DC-only CM servo: vcmfb = vb_cmref + 100 (Vcm,out - vcm); AC-grounded by 1 F
bcm cms 0 v = v(vb_cmref) + 100 * (0.5 * (v(outp) + v(outn)) - v(vcm))
lcm cms vcmfb 1e9
ccm vcmfb 0 1
.control
set num_threads=1
set failed = 0
set run = 0
* run 0: outputs at VCM; run 1: outp +0.3, outn -0.3; run 2: the opposite
repeat 3
  let runs = $run
  if runs = 1
    alter vpkp dc = 0.3
    alter vpkn dc = -0.3
  end
  if runs = 2
    alter vpkp dc = -0.3
    alter vpkn dc = 0.3
  end
  op
  let ok = 1
  * Vds - Vdsat of the five stacked devices, both sides (tail shared)
  let s_tf = @m.xo.xmain.xmtf.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmain.xmtf.msky130_fd_pr__nfet_01v8[vdsat]
  let s_tc = @m.xo.xmain.xmtc.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmain.xmtc.msky130_fd_pr__nfet_01v8[vdsat]
  let s_1p = @m.xo.xmain.xm1p1.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmain.xm1p1.msky130_fd_pr__nfet_01v8[vdsat]
  let s_1n = @m.xo.xmain.xm1n1.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmain.xm1n1.msky130_fd_pr__nfet_01v8[vdsat]
  let s_3p = @m.xo.xmain.xm3p.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmain.xm3p.msky130_fd_pr__nfet_01v8[vdsat]
  let s_3n = @m.xo.xmain.xm3n.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmain.xm3n.msky130_fd_pr__nfet_01v8[vdsat]
  let s_5p = abs(@m.xo.xmain.xm5p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmain.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let s_5n = abs(@m.xo.xmain.xm5n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo.xmain.xm5n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let s_7p = abs(@m.xo.xmain.xm7p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xmain.xm7p.msky130_fd_pr__pfet_01v8[vdsat])
  let s_7n = abs(@m.xo.xmain.xm7n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xmain.xm7n.msky130_fd_pr__pfet_01v8[vdsat])
* the boosters' devices too (design review O2: no figure from a dead operating point)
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
  echo "  boost_n: least Vds - Vdsat $&bn V"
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
  echo "  boost_p: least Vds - Vdsat $&bp V"
  if bn < 0
    let ok = 0
    echo "  a boost_n device is out of saturation in run $run"
  end
  if bp < 0
    let ok = 0
    echo "  a boost_p device is out of saturation in run $run"
  end
  let vocm = 0.5 * (v(outp) + v(outn))
  let vod = v(outp) - v(outn)
  let vicm = 0.5 * (v(inp) + v(inn))
  echo "run $run: vod $&vod V, output CM $&vocm V, input CM $&vicm V, vcmi $&v(vcmi) V"
  echo "  tail $&v(xo.xmain.tail) V, xn_p $&v(xo.xn_p) xn_n $&v(xo.xn_n), xp_p $&v(xo.xp_p) xp_n $&v(xo.xp_n)"
  echo "  gn_p $&v(gn_p) gn_n $&v(gn_n), gp_p $&v(gp_p) gp_n $&v(gp_n), vcmfb $&v(vcmfb), vb_cmref $&v(vb_cmref)"
  echo "  Vds-Vdsat: tail fixed $&s_tf, tail cmfb $&s_tc, input $&s_1p / $&s_1n, NMOS cascode $&s_3p / $&s_3n"
  echo "  Vds-Vdsat: PMOS cascode $&s_5p / $&s_5n, PMOS load $&s_7p / $&s_7n"
  if s_tf < 0
    let ok = 0
  end
  if s_tc < 0
    let ok = 0
  end
  if s_1p < 0
    let ok = 0
  end
  if s_1n < 0
    let ok = 0
  end
  if s_3p < 0
    let ok = 0
  end
  if s_3n < 0
    let ok = 0
  end
  if s_5p < 0
    let ok = 0
  end
  if s_5n < 0
    let ok = 0
  end
  if s_7p < 0
    let ok = 0
  end
  if s_7n < 0
    let ok = 0
  end
  if abs(vocm - 0.9) > 1e-3
    let ok = 0
    echo "  output CM off VCM by more than 1 mV"
  end
  if ok = 0
    set failed = 1
    echo "  a stacked device is out of saturation (Vds - Vdsat < 0) in run $run"
  end
  if runs = 0
    let idd = -i(vdd)
    echo "  supply current $&idd A (bias, main, boosters; iref not included)"
  end
  ac dec 20 1 10g
  let ad = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let adb = db(ad)
  let aph = 180 / pi * cph(ad)
  meas ac g1 find adb at = 1
  if runs = 0
    meas ac fu when adb = 0 fall = 1
    meas ac phu find aph at = fu
    let fu_mhz = fu / 1e6
    let pm = 180 + phu
    set a0 = "$&g1"
    set fum = "$&fu_mhz"
    set pmd = "$&pm"
  end
  if runs = 1
    set g03a = "$&g1"
  end
  if runs = 2
    set g03b = "$&g1"
  end
  let runs = runs + 1
  set run = "$&runs"
end
if $failed = 0
  let ga = $g03a
  let gb = $g03b
  let gain_pm03_db = ga
  if gb < ga
    let gain_pm03_db = gb
  end
  echo "gain_db = $a0"
  echo "f_u_mhz = $fum"
  echo "pm_ol_deg = $pmd"
  echo "gain_pm03_db = $&gain_pm03_db"
else
  echo "no gain_db: a stacked or booster device is out of saturation or the output CM is off (see above)"
end
echo "f_zd_fu not printed: the doublet is not extracted robustly from the open-loop response"
.endc
.end
