* core_ac: open-loop differential gain of ota_core alone (drawn and extracted, or schematic) with the bias cell
* The same test circuit as the ac bench, read through node voltages only, so that it runs on the
* extracted core (its devices are renumbered): each OTA input's DC path is 1 GH from a source
* of V(out, opposite side) + V(vcmi) - V(vcm) (+ park offset), AC through 1 F; a DC-only servo
* on vcmfb holds the output CM at vcm. bn/gn and bp/gp are joined by net name, as in th_core.
* Load 1.5 pF a side. Runs: outputs at VCM, then parked at +/-0.3 V a side both ways.
* Figures: gain_db (at 1 Hz, outputs at VCM), gain_pm03_db (the lower of the parked runs),
* f_u_mhz, pm_ol_deg; and, as figures of their own, the output CM error and each stacked
* device's Vds from node voltages (mV, outputs at VCM). A gain figure is withheld only where
* the bench's own operating point is void: the DC servo leaves the output CM more than 1 mV
* off vcm (then the loop the bench closes is not at its operating point).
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
bcm cms 0 v = v(vb_cmref) + 100 * (0.5 * (v(outp) + v(outn)) - v(vcm))
lcm cms vcmfb 1e9
ccm vcmfb 0 1
.control
set num_threads=1
set void = 0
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
  let vocm = 0.5 * (v(outp) + v(outn))
  let vod = v(outp) - v(outn)
  let cm_mv = 1000 * (vocm - 0.9)
  echo "run $run: vod $&vod V, output CM error $&cm_mv mV"
  if abs(cm_mv) > 1
    set void = 1
    echo "run $run: the DC servo leaves the output CM off vcm by more than 1 mV: no gain figure"
  end
  if runs = 0
    set cm0 = "$&cm_mv"
    let v_tail = 1000 * v(xo.xmain.tail)
    let v_in = 1000 * (v(xo.xn_p) - v(xo.xmain.tail))
    let v_nc = 1000 * (v(outn) - v(xo.xn_p))
    let v_pc = 1000 * (v(xo.xp_p) - v(outn))
    let v_ld = 1000 * (v(vdd) - v(xo.xp_p))
    let xn_err = 1000 * (0.5 * (v(xo.xn_p) + v(xo.xn_n)) - v(vref_n))
    let xp_err = 1000 * (0.5 * (v(xo.xp_p) + v(xo.xp_n)) - v(vref_p))
    set vt = "$&v_tail"
    set vi = "$&v_in"
    set vn = "$&v_nc"
    set vp = "$&v_pc"
    set vl = "$&v_ld"
    set xne = "$&xn_err"
    set xpe = "$&xp_err"
    echo "gn_p $&v(gn_p) V, gp_p $&v(gp_p) V, vcmfb $&v(vcmfb) V, vb_cmref $&v(vb_cmref) V"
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
echo "cm_err_mv = $cm0"
echo "vds_tail_mv = $vt"
echo "vds_input_mv = $vi"
echo "vds_ncasc_mv = $vn"
echo "vds_pcasc_mv = $vp"
echo "vds_load_mv = $vl"
echo "xn_err_mv = $xne"
echo "xp_err_mv = $xpe"
if $void = 0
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
end
.endc
.end
