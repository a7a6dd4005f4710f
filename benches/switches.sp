switches: on-resistance of every track-and-hold switch over 0.4-1.4 V at its own gate drive
* Each switch carries 10 mV between a ramped terminal voltage and its other terminal
* (vd* sources); Ron = 10 mV / I. sw_boot instances: on rises at 20 ns (150 ps edge), the
* common node voltage ramps 0.4 -> 1.4 V from 30 ns to 430 ns (2.5 mV/ns: the junction
* displacement current is < 0.1 % of the measured current). The CMFB transmission gates are
* the cell of cmfb_sc (cmfb_sc_tg) in its two sizes, gates at vdd / 0.
* Sizes: sampling w = 8 um, cb = 250 fF; flip w = 3 um, cb = 150 fF; top plate and reset
* w = 1.5 um, cb = 100 fF (th_core instances them so).
* A figure is printed only from a measure that succeeded, with every boosted gate drive
* checked (Vgs of each main switch >= 0.8 VDD over the whole sweep).
.include ../ip/sw_boot.sp
.include ../ip/cmfb_sc.sp

vdd vdd 0 {vdd}
von on 0 pwl(0 0 20n 0 20.15n {vdd})
ven en 0 {vdd}
venb enb 0 0
vin in 0 pwl(0 0.4 30n 0.4 430n 1.4)

* sampling
vds_s in ms 10m
vse_s os ms 0
xsamp vdd 0 in os on sw_boot w=8 cb=250f
* flip
vds_f in mf 10m
vse_f of mf 0
xflip vdd 0 in of on sw_boot w=3 cb=150f
* top plate
vds_t in mt 10m
vse_t ot mt 0
xtop vdd 0 in ot on sw_boot w=1.5 cb=100f
* reset
vds_r in mr 10m
vse_r orr mr 0
xrst vdd 0 in orr on sw_boot w=1.5 cb=100f
* CMFB transmission gates: output side (s and the Cc plates to the outputs, 0.84/2.52) and
* vcm side (plates, sr and reset, 0.42/1.26)
vds_c in mc 10m
vse_c oc mc 0
xtg vdd 0 in oc en enb cmfb_sc_tg wn=0.84 wp=2.52
vds_b in mb 10m
vse_b ob mb 0
xtgb vdd 0 in ob en enb cmfb_sc_tg wn=0.42 wp=1.26

.control
set num_threads=1
tran 0.2n 432n
let ok = 1
let r_s = 0.01/i(vse_s)
let r_f = 0.01/i(vse_f)
let r_t = 0.01/i(vse_t)
let r_r = 0.01/i(vse_r)
let r_c = 0.01/i(vse_c)
let r_b = 0.01/i(vse_b)
let g_s = v(xsamp.ng) - v(in)
let g_f = v(xflip.ng) - v(in)
let g_t = v(xtop.ng) - v(in)
let g_r = v(xrst.ng) - v(in)
* preset every result to -1: a measure that fails leaves it there
let smax = -1
let smin = -1
let ssmax = -1
let ssmin = -1
let fmax = -1
let tmax = -1
let rmax = -1
let cmax = -1
let cmin = -1
let bmax = -1
let gs = -1
let gf = -1
let gt = -1
let gr = -1
meas tran smax max r_s from=30n to=430n
meas tran smin min r_s from=30n to=430n
meas tran ssmax max r_s from=110n to=350n
meas tran ssmin min r_s from=110n to=350n
meas tran fmax max r_f from=30n to=430n
meas tran tmax max r_t from=30n to=430n
meas tran rmax max r_r from=30n to=430n
meas tran cmax max r_c from=30n to=430n
meas tran cmin min r_c from=30n to=430n
meas tran bmax max r_b from=30n to=430n
meas tran gs min g_s from=30n to=430n
meas tran gf min g_f from=30n to=430n
meas tran gt min g_t from=30n to=430n
meas tran gr min g_r from=30n to=430n
let vddv = v(vdd)
let gmin = 0.8*vddv[0]
if (gs < gmin) | (gf < gmin) | (gt < gmin) | (gr < gmin)
  echo "no figures: a bootstrapped gate drive fell below 0.8 VDD during the sweep"
  let ok = 0
end
if (smax < 0) | (smin < 0) | (ssmax < 0) | (ssmin < 0) | (fmax < 0) | (tmax < 0) | (rmax < 0) | (cmax < 0) | (cmin < 0) | (bmax < 0)
  echo "no figures: a Ron measure failed"
  let ok = 0
end
if ok > 0
  let svar = 100*(smax - smin)/smin
  let ssvar = 100*(ssmax - ssmin)/ssmin
  let vgs_min = gs
  if gf < vgs_min
    let vgs_min = gf
  end
  if gt < vgs_min
    let vgs_min = gt
  end
  if gr < vgs_min
    let vgs_min = gr
  end
  echo "ron_samp_max_ohm = $&smax"
  echo "ron_samp_min_ohm = $&smin"
  echo "ron_samp_var_pct = $&svar"
  echo "ron_samp_var_signal_pct = $&ssvar"
  echo "ron_flip_max_ohm = $&fmax"
  echo "ron_top_max_ohm = $&tmax"
  echo "ron_rst_max_ohm = $&rmax"
  echo "ron_cmfb_max_ohm = $&cmax"
  echo "ron_cmfb_min_ohm = $&cmin"
  echo "ron_cmfb_vcm_max_ohm = $&bmax"
  echo "boot_vgs_min_v = $&vgs_min"
end
.endc
.end
