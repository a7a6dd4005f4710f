* boost: each booster loop of ota_core with C_U, by Tian's double injection, and the doublet it puts into G(s)
* Each booster loop is broken between its drive pin (bn, bp) and the cascode-gate pin (gn, gp)
* by a voltage probe (+ at the gate side) and a current injected into the gate side, in
* differential mode (opposite signs on the two sides); the other booster loop stays closed.
* The main OTA sits as in the ac bench: 1 GH DC paths from the outputs set its inputs at vcmi,
* a DC-only servo holds its output CM at vcm; 1.5 pF a side; each input is a source of its DC
* path's node (held by 1 F at AC) plus the AC input, so the inputs are at AC ground in the
* loop runs (as the hold's summing node nearly is, tied to the quiet output through Cs).
* Five AC runs, each written with wrdata for python/boost_post.py (the figures are its):
*   boost_g.dat   main input +/-0.5, probes at 0: G = vod/vid and the probe quantities
*   boost_nv.dat  boost_n probe voltage +/-1;  boost_ni.dat  boost_n probe current +/-1
*   boost_pv.dat  boost_p probe voltage +/-1;  boost_pi.dat  boost_p probe current +/-1
* each row: frequency, then re/im of vod (outp - outn), vg (half-difference of the gate-side
* nodes), ig (half-difference of the probe currents), vb/vx (booster output over input, both
* differential). The operating point's node voltages go to boost_op.dat (python/opcheck.py).
* Sign check of design review O3 (DC, node voltages): raise gn_p by 1 mV and gn_n by -1 mV
* through the probes; the cascode lifts xn_p, and boost_n must answer by lowering bn_p.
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
lfp fp dp 1e9
lfn fn dn 1e9
cdp dp 0 1
cdn dn 0 1
vacp acp 0 dc 0 ac 0
vacn acn 0 dc 0 ac 0
binp inp 0 v = v(dp) + v(acp)
binn inn 0 v = v(dn) + v(acn)
bcm cms 0 v = v(vb_cmref) + 100 * (0.5 * (v(outp) + v(outn)) - v(vcm))
lcm cms vcmfb 1e9
ccm vcmfb 0 1
* probes of the boost_n loop and of the boost_p loop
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
set wr_singlescale
set wr_vecnames
* ---- operating point: every node of the main stack and of both boosters
op
wrdata boost_op.dat v(bn_n) v(bn_p) v(bp_n) v(bp_p) v(gn_n) v(gn_p) v(gp_n) v(gp_p) v(inn) v(inp)
+ v(outn) v(outp) v(vcm) v(vcmi) v(vb_n) v(vb_nc) v(vb_p) v(vb_pc) v(vb_tail) v(vcmfb) v(vdd)
+ v(vref_n) v(vref_p) v(xo.xbn.cmc) v(xo.xbn.cmd) v(xo.xbn.fn) v(xo.xbn.fp) v(xo.xbn.tc)
+ v(xo.xbn.tn) v(xo.xbn.tq) v(xo.xbn.un) v(xo.xbn.up) v(xo.xbp.cmc) v(xo.xbp.cmd) v(xo.xbp.fn)
+ v(xo.xbp.fp) v(xo.xbp.tc) v(xo.xbp.tn) v(xo.xbp.tq) v(xo.xbp.wn) v(xo.xbp.wp)
+ v(xo.xmain.tail) v(xo.xn_n) v(xo.xn_p) v(xo.xp_n) v(xo.xp_p)
let vocm = 0.5 * (v(outp) + v(outn))
echo "op: xn_p $&v(xo.xn_p) xn_n $&v(xo.xn_n) vref_n $&v(vref_n); xp_p $&v(xo.xp_p) xp_n $&v(xo.xp_n) vref_p $&v(vref_p)"
echo "op: gn_p $&v(gn_p) gp_p $&v(gp_p); output CM $&vocm"
let xn0 = v(xo.xn_p)
let bn0 = v(bn_p)
let xp0 = v(xo.xp_p)
let bp0 = v(bp_p)
set xn0 = "$&xn0"
set bn0 = "$&bn0"
set xp0 = "$&xp0"
set bp0 = "$&bp0"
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
* ---- G: main input, probes at 0
alter vacp ac = 0.5
alter vacn ac = -0.5
ac dec 40 1 100g
let vod = v(outp) - v(outn)
let vgn = 0.5 * (v(gn_p) - v(gn_n))
let ign = 0.5 * (i(vnp) - i(vnn))
let vgp = 0.5 * (v(gp_p) - v(gp_n))
let igp = 0.5 * (i(vpp) - i(vpn))
let vid = v(inp) - v(inn)
wrdata boost_g.dat vod vid vgn ign vgp igp
alter vacp ac = 0
alter vacn ac = 0
* ---- boost_n loop: voltage run, then current run
alter vnp ac = 1
alter vnn ac = -1
ac dec 40 1 100g
let vod = v(outp) - v(outn)
let vg = 0.5 * (v(gn_p) - v(gn_n))
let ig = 0.5 * (i(vnp) - i(vnn))
let ab = (v(bn_p) - v(bn_n)) / (v(xo.xn_p) - v(xo.xn_n))
wrdata boost_nv.dat vod vg ig ab
alter vnp ac = 0
alter vnn ac = 0
alter inp ac = 1
alter inn ac = -1
ac dec 40 1 100g
let vod = v(outp) - v(outn)
let vg = 0.5 * (v(gn_p) - v(gn_n))
let ig = 0.5 * (i(vnp) - i(vnn))
let ab = (v(bn_p) - v(bn_n)) / (v(xo.xn_p) - v(xo.xn_n))
wrdata boost_ni.dat vod vg ig ab
alter inp ac = 0
alter inn ac = 0
* ---- boost_p loop: voltage run, then current run
alter vpp ac = 1
alter vpn ac = -1
ac dec 40 1 100g
let vod = v(outp) - v(outn)
let vg = 0.5 * (v(gp_p) - v(gp_n))
let ig = 0.5 * (i(vpp) - i(vpn))
let ab = (v(bp_p) - v(bp_n)) / (v(xo.xp_p) - v(xo.xp_n))
wrdata boost_pv.dat vod vg ig ab
alter vpp ac = 0
alter vpn ac = 0
alter ipp ac = 1
alter ipn ac = -1
ac dec 40 1 100g
let vod = v(outp) - v(outn)
let vg = 0.5 * (v(gp_p) - v(gp_n))
let ig = 0.5 * (i(vpp) - i(vpn))
let ab = (v(bp_p) - v(bp_n)) / (v(xo.xp_p) - v(xo.xp_n))
wrdata boost_pi.dat vod vg ig ab
.endc
.end
