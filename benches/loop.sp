* loop: main-loop phase margin of th_core in the hold, at the flip-around feedback factor.
* Hold state as DC (benches/hold_dc.inc, th_hold_env): flip switches on, every other switch
* off, cmfb_sc static, 1 GH DC paths to the OTA inputs, a DC-only servo on vcmfb. The loop is broken at the OTA outputs
* by double injection (Tian), differential: a voltage source from each OTA output (x) to the
* network (y) and a current into x, +1 on the p side and -1 on the n side; two AC runs
* (u = 1 voltage, u = 0 current) give T = -1/(1 - 1/(2 (Ix1 Vx2 - Vx1 Ix2) + Vx1 + Ix2)).
* Prints pm_deg and f_c_mhz (loop crossover) only from an operating point whose stacked
* devices are all in saturation, with the OTA input CM at vcmi and the output CM at VCM.
* the leaf cells ota_core, bias, cmfb_sc and sw_boot come from the sign-off's netlist
.include hold_dc.inc
.param u=1
vsup vdd 0 {vdd}
vvcm vcm 0 0.9
iref vdd iref 10u
xenv vdd 0 vcm iref outp outn xin_p xin_n vcmfb vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc
+ th_hold_env
xota vdd 0 xin_p xin_n oo_p oo_n vcmfb gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core
* the probe: x = OTA output, y = network
vi_p oo_p outp dc 0 ac {u}
vi_n oo_n outn dc 0 ac {-u}
ii_p 0 oo_p dc 0 ac {1-u}
ii_n 0 oo_n dc 0 ac {u-1}
.nodeset v(outp)=0.9 v(outn)=0.9 v(oo_p)=0.9 v(oo_n)=0.9
.control
set num_threads=1
op
let cm_in_mv = 1000 * ((v(xin_p) + v(xin_n)) / 2 - v(xenv.vcmi))
let cm_out_mv = 100 * ((v(outp) + v(outn)) / 2 - v(vcm))
let m_in = abs(@m.xota.xmain.xm1p1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmain.xm1p1.msky130_fd_pr__nfet_01v8[vdsat])
let m_nc = abs(@m.xota.xmain.xm3p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmain.xm3p.msky130_fd_pr__nfet_01v8[vdsat])
let m_pc = abs(@m.xota.xmain.xm5p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmain.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_pl = abs(@m.xota.xmain.xm7p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmain.xm7p.msky130_fd_pr__pfet_01v8[vdsat])
let m_tl = abs(@m.xota.xmain.xmtf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmain.xmtf.msky130_fd_pr__nfet_01v8[vdsat])
let mmin = m_in
if m_nc < mmin
  let mmin = m_nc
end
if m_pc < mmin
  let mmin = m_pc
end
if m_pl < mmin
  let mmin = m_pl
end
if m_tl < mmin
  let mmin = m_tl
end
let mmin_mv = 1000 * mmin
let vxn = v(xota.xn_p)
let vxp = v(xota.xp_p)
let vtail = v(xota.xmain.tail)
let vcmi_v = v(xenv.vcmi)
echo "op: vcmi $&vcmi_v V, tail $&vtail V, xn $&vxn V, xp $&vxp V, input CM $&cm_in_mv mV off vcmi, output CM $&cm_out_mv mV off VCM"
echo "op: Vds - Vdsat of input, NMOS cascode, PMOS cascode, PMOS load, tail: $&m_in $&m_nc $&m_pc $&m_pl $&m_tl V"
let okop = 1
if mmin <= 0
  let okop = 0
  echo "no figure: a stacked device is out of saturation (least Vds - Vdsat $&mmin_mv mV)"
end
if abs(cm_out_mv) > 1
  let okop = 0
  echo "no figure: the output CM is $&cm_out_mv mV off VCM at the operating point"
end
if abs(cm_in_mv) > 1
  let okop = 0
  echo "no figure: the OTA input CM is $&cm_in_mv mV off vcmi at the operating point"
end
alterparam u=1
reset
ac dec 40 1k 10g
alterparam u=0
reset
ac dec 40 1k 10g
let vx1 = (ac1.v(oo_p) - ac1.v(oo_n)) / 2
let ix1 = (ac1.i(vi_p) - ac1.i(vi_n)) / 2
let vx2 = (v(oo_p) - v(oo_n)) / 2
let ix2 = (i(vi_p) - i(vi_n)) / 2
let tl = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let t0_db = tdb[0]
let pm = 180 + phc
let fc_mhz = fc / 1e6
echo "loop gain at 1 kHz: $&t0_db dB"
if op1.okop > 0
  echo "pm_deg = $&pm"
  echo "f_c_mhz = $&fc_mhz"
end
.endc
.end
