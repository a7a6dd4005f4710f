* stress: the largest voltage across any device of sw_boot while it switches, at every corner
* (architecture: sw_boot, every terminal pair <= VDD; the kit's 1.8 V devices, 1.95 V at most).
* Each switch size of th_core (sampling w = 8 um, cb = 250 fF; flip w = 3 um, cb = 150 fF; top
* plate and reset w = 1.5 um, cb = 100 fF) toggles at 5 MS/s (on for 100 ns of each 200 ns,
* 50 ps edges, as th_core's phase drivers give) in three cases: its input (100 ohm from source
* A) at 1.4 V with its output pulled to 0.4 V (source B through 20 kohm) while it is off, the
* opposite (A 0.4 V, B 1.4 V), and both at 1.4 V. So each turn-on closes the switch across 1 V,
* as the flip and sampling switches do in th_core, and the boosted gate rides on the highest
* input. The post script (python/stress_post.py) reads every device of ip/sw_boot.sp and prints
* the largest |Vgs|, |Vgd|, |Vds| over the record and the device that has it.
.include ../ip/sw_boot.sp
vdd vdd 0 {vdd}
von on 0 pulse(0 {vdd} 20n 50p 50p 99.95n 200n)
vhi hi 0 1.4
vlo lo 0 0.4
* sampling size
ra1 hi a1 100
rb1 lo b1 20k
cl1 b1 0 1p
xs1 vdd 0 a1 b1 on sw_boot w=8 cb=250f
ra2 lo a2 100
rb2 hi b2 20k
cl2 b2 0 1p
xs2 vdd 0 a2 b2 on sw_boot w=8 cb=250f
ra3 hi a3 100
rb3 hi b3 20k
cl3 b3 0 1p
xs3 vdd 0 a3 b3 on sw_boot w=8 cb=250f
* flip size
ra4 hi a4 100
rb4 lo b4 20k
cl4 b4 0 1p
xs4 vdd 0 a4 b4 on sw_boot w=3 cb=150f
ra5 lo a5 100
rb5 hi b5 20k
cl5 b5 0 1p
xs5 vdd 0 a5 b5 on sw_boot w=3 cb=150f
ra6 hi a6 100
rb6 hi b6 20k
cl6 b6 0 1p
xs6 vdd 0 a6 b6 on sw_boot w=3 cb=150f
* top-plate and reset size
ra7 hi a7 100
rb7 lo b7 20k
cl7 b7 0 1p
xs7 vdd 0 a7 b7 on sw_boot w=1.5 cb=100f
ra8 lo a8 100
rb8 hi b8 20k
cl8 b8 0 1p
xs8 vdd 0 a8 b8 on sw_boot w=1.5 cb=100f
ra9 hi a9 100
rb9 hi b9 20k
cl9 b9 0 1p
xs9 vdd 0 a9 b9 on sw_boot w=1.5 cb=100f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a maximum step not commensurate with the 50 ps edges (docs/failures.md: "Timestep too small")
tran 9.7p 820n 0 9.7p
* every net of each instance, named x<k>_<net>; the post script reads the device list
foreach k 1 2 3 4 5 6 7 8 9
  let x{$k}_in = v(a{$k})
  let x{$k}_out = v(b{$k})
  let x{$k}_on = v(on)
  let x{$k}_vdd = v(vdd)
  let x{$k}_ng = v(xs{$k}.ng)
  let x{$k}_nt = v(xs{$k}.nt)
  let x{$k}_nb = v(xs{$k}.nb)
  let x{$k}_npg = v(xs{$k}.npg)
  let x{$k}_nm = v(xs{$k}.nm)
  let x{$k}_cben = v(xs{$k}.cben)
  let x{$k}_ona = v(xs{$k}.ona)
  let x{$k}_onx = v(xs{$k}.onx)
  let x{$k}_onb = v(xs{$k}.onb)
  let x{$k}_ond1 = v(xs{$k}.ond1)
  let x{$k}_on_d = v(xs{$k}.on_d)
  let x{$k}_nrm = v(xs{$k}.nrm)
  wrdata stress_{$k}.dat x{$k}_in x{$k}_out x{$k}_on x{$k}_vdd x{$k}_ng x{$k}_nt x{$k}_nb x{$k}_npg x{$k}_nm x{$k}_cben x{$k}_ona x{$k}_onx x{$k}_onb x{$k}_ond1 x{$k}_on_d x{$k}_nrm
end
.endc
.end
