* ac: open-loop differential gain of ota_core with bias, outputs at VCM and parked at +/-0.3 V a side
* Each OTA input's DC path is 1 GH from a source of V(out, opposite side) + V(vcmi) - V(vcm)
* (+ park offset), so the input CM sits at vcmi (design review O1), into a node held by 1 F at
* AC; each input is a source of that node's voltage plus the AC input (a 1 F coupling straight
* into the input left solver noise of 0.1 in |G| above 500 MHz at ss_cold).
* Output CM held at vcm by a DC-only servo on vcmfb (bench-only stand-in for cmfb_sc; at AC
* vcmfb is held by 1 F). Load 1 pF a side plus 0.5 pF for the flip-around network.
* Three runs: 0 outputs at VCM, 1 outp +0.3 V and outn -0.3 V, 2 the opposite. Each writes
* its operating point's node voltages (every node of the main stack and of both boosters) to
* ac_op<run>.dat and its open-loop response vod/vid (re, im) to ac_ac<run>.dat, in the run
* folder; python/ac_post.py prints the figures (gain_db, f_u_mhz, pm_ol_deg, gain_pm03_db, the
* saturation margins of python/opcheck.py and the doublets of a rational fit of run 0).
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
lfp fp dp 1e9
lfn fn dn 1e9
cdp dp 0 1
cdn dn 0 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
binp inp 0 v = v(dp) + v(acp)
binn inn 0 v = v(dn) + v(acn)
* DC-only CM servo: vcmfb = vb_cmref + 100 (Vcm,out - vcm); AC-grounded by 1 F
bcm cms 0 v = v(vb_cmref) + 100 * (0.5 * (v(outp) + v(outn)) - v(vcm))
lcm cms vcmfb 1e9
ccm vcmfb 0 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set run = 0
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
  wrdata ac_op{$run}.dat v(gn_n) v(gn_p) v(gp_n) v(gp_p) v(inn) v(inp) v(outn) v(outp) v(vcm)
  + v(vcmi) v(vb_n) v(vb_nc) v(vb_p) v(vb_pc) v(vb_tail) v(vcmfb) v(vb_cmref) v(vdd) v(vref_n)
  + v(vref_p) v(xo.xbn.cmc) v(xo.xbn.cmd) v(xo.xbn.fn) v(xo.xbn.fp) v(xo.xbn.tc) v(xo.xbn.tn)
  + v(xo.xbn.tq) v(xo.xbn.un) v(xo.xbn.up) v(xo.xbp.cmc) v(xo.xbp.cmd) v(xo.xbp.fn)
  + v(xo.xbp.fp) v(xo.xbp.tc) v(xo.xbp.tn) v(xo.xbp.tq) v(xo.xbp.wn) v(xo.xbp.wp)
  + v(xo.xmain.tail) v(xo.xn_n) v(xo.xn_p) v(xo.xp_n) v(xo.xp_p)
  let vocm = 0.5 * (v(outp) + v(outn))
  let vod = v(outp) - v(outn)
  let vicm = 0.5 * (v(inp) + v(inn))
  echo "run $run: vod $&vod V, output CM $&vocm V, input CM $&vicm V, vcmi $&v(vcmi) V"
  echo "  tail $&v(xo.xmain.tail) V, xn_p $&v(xo.xn_p) xn_n $&v(xo.xn_n), xp_p $&v(xo.xp_p) xp_n $&v(xo.xp_n)"
  echo "  gn_p $&v(gn_p) gn_n $&v(gn_n), gp_p $&v(gp_p) gp_n $&v(gp_n), vcmfb $&v(vcmfb), vb_cmref $&v(vb_cmref)"
  if runs = 0
    let idd = -i(vdd)
    echo "  supply current $&idd A (bias, main, boosters; iref not included)"
  end
  ac dec 40 1 100g
  let ad = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata ac_ac{$run}.dat ad
  let runs = runs + 1
  set run = "$&runs"
end
.endc
.end
