* Stimulus and load of the sfdr benches (sfdr, and sfdr_long of make sfdr-long): supply, VCM,
* the 10 uA reference, the 160 MHz clock and rst_n of th_clkgen (d_cosim, clkgen_cosim.inc), the
* full-scale sine at {fin} (a .param of the deck) through 100 ohm a side, the converter's 1 pF
* a side, th_core as xdut and the wire loads.
vsup vdd 0 {vdd}
vvcm vcm 0 0.9
iref vdd iref 10u
* 160 MHz clock (32 x fs), 100 ps edges; rst_n released at 20 ns
vclk clk 0 pulse(0 {vdd} 3.075n 0.1n 0.1n 3.025n 6.25n)
vrstn rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
* full scale: 0.3 V a side around 0.9 V, 1.2 Vpp differential
vinp inp_s 0 sin(0.9 0.3 {fin} 0 0 0)
vinn inn_s 0 sin(0.9 -0.3 {fin} 0 0 0)
rsrc_p inp_s inp 100
rsrc_n inn_s inn 100
cl_p outp 0 1p
cl_n outn 0 1p
xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 rst th_core
.include wires.inc
