* noise: SNR estimate of th_core at its corner's temperature (the snr row holds it at 125 C),
* from .noise of the hold plus the sampled kT/C. An estimate, and labelled one.
* Hold state as DC (benches/hold_dc.inc, th_hold_env). Two copies: with ota_core, and with
* ota_core_cu0 (the C_U instances left out; design review B2), each with its own environment.
*   P_hold   = differential output noise of the hold, integrated 1 kHz - 10 GHz (.noise)
*   P_samp   = 2 kT/Cs (1 + Cp/Cs), the charge sampled on both sides (Cs = 1 pF; Cp = the
*              OTA input pair's gate capacitance, 4 units a side, from the operating point)
*   SNR      = (0.6 V)^2 / 2 / (P_hold + P_samp), full scale 1.2 Vpp differential
* kT comes from a noisy 1 kohm || 1 pF in the same deck (its integrated noise is kT/C at the
* simulated temperature), so the estimate follows the corner's temperature and the units of
* the noise analysis.
.include hold_dc.inc
.include noise_cu0.inc
vsup vdd 0 {vdd}
vvcm vcm 0 0.9
iref vdd iref 10u
vdum din 0 dc 0 ac 1
* with C_U
xenv vdd 0 vcm iref outp outn xin_p xin_n vcmfb vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc
+ th_hold_env
xota vdd 0 xin_p xin_n outp outn vcmfb gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core
* without C_U
iref0 vdd iref0 10u
xenv0 vdd 0 vcm iref0 outp0 outn0 xin0_p xin0_n vcmfb0 vref0_n vref0_p vb0_tail vb0_p vb0_n
+ vb0_pc vb0_nc th_hold_env
xota0 vdd 0 xin0_p xin0_n outp0 outn0 vcmfb0 gn0_p gn0_n gn0_p gn0_n gp0_p gp0_n gp0_p gp0_n
+ vref0_n vref0_p vb0_tail vb0_p vb0_n vb0_pc vb0_nc ota_core_cu0
* kT reference
rkt nkt 0 1k
ckt nkt 0 1p
.nodeset v(outp)=0.9 v(outn)=0.9 v(outp0)=0.9 v(outn0)=0.9
.control
set num_threads=1
op
let cm_out_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let cm0_out_mv = 1000 * ((v(outp0) + v(outn0)) / 2 - v(vcm))
let m_in = abs(@m.xota.xmain.xm1p1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmain.xm1p1.msky130_fd_pr__nfet_01v8[vdsat])
let m_tl = abs(@m.xota.xmain.xmtf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmain.xmtf.msky130_fd_pr__nfet_01v8[vdsat])
let m_pl = abs(@m.xota.xmain.xm7p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmain.xm7p.msky130_fd_pr__pfet_01v8[vdsat])
let cp = 4 * @m.xota.xmain.xm1p1.msky130_fd_pr__nfet_01v8[cgg]
let cp_ff = cp * 1e15
echo "op: output CM $&cm_out_mv mV (with C_U), $&cm0_out_mv mV (without) off VCM; Vds - Vdsat of input, PMOS load, tail $&m_in $&m_pl $&m_tl V; Cp $&cp_ff fF"
let okop = 1
if m_in <= 0 | m_tl <= 0 | m_pl <= 0
  let okop = 0
  echo "no figure: a stacked device is out of saturation"
end
if abs(cm_out_mv) > 1 | abs(cm0_out_mv) > 1
  let okop = 0
  echo "no figure: the output CM is off VCM by more than 1 mV at the operating point"
end
noise v(outp, outn) vdum dec 20 1k 10g
setplot noise2
let p_hold = onoise_total^2
noise v(outp0, outn0) vdum dec 20 1k 10g
setplot noise4
let p_hold0 = onoise_total^2
noise v(nkt) vdum dec 20 1k 100g
setplot noise6
let kt = onoise_total^2 * 1e-12
let cs = 1e-12
let p_samp = 2 * kt / cs * (1 + op1.cp / cs)
let psig = 0.6^2 / 2
let snr = 10 * log10(psig / (noise2.p_hold + p_samp))
let snr0 = 10 * log10(psig / (noise4.p_hold0 + p_samp))
let ph = noise2.p_hold
let ph0 = noise4.p_hold0
echo "estimate: P_hold $&ph V2 with C_U, $&ph0 V2 without; P_samp $&p_samp V2; kT $&kt J"
if op1.okop > 0
  echo "snr_db = $&snr"
  echo "snr_cu0_db = $&snr0"
  echo "p_hold_v2 = $&ph"
  echo "p_hold_cu0_v2 = $&ph0"
  echo "p_samp_v2 = $&p_samp"
end
.endc
.end
