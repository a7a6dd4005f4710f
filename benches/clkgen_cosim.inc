* clkgen_cosim.inc: rtl/th_clkgen.sv in ngspice through XSPICE d_cosim and Icarus Verilog
* (simulation="ivlng"), with adc_bridge on its inputs and dac_bridge on its outputs.
*
* Analog nodes: inputs clk, rst_n (threshold {vdd/2}); outputs p1, p1e, p2, rst, each an ideal
* source swinging 0..{vdd} with 100 ps edges (buffer them: the phase drivers do).
* Needs .param vdd (signoff supplies it).
*
* Needs th_clkgen.vvp in the deck's run folder (the working directory of ngspice), compiled
* before the first analysis. d_cosim opens the .vvp when the analysis starts, not when the
* netlist is read, so the compile may stand in .control before the tran of the same deck:
*     .control
*     shell iverilog -g2012 -o th_clkgen.vvp $ROOT/rtl/th_clkgen.sv
*     tran ...
* ($ROOT is substituted by signoff in the deck's text; in a scratch deck write the path.)
* Guard: if the .vvp is missing, ivlng prints "th_clkgen.vvp: Unable to open input file." and
* the tran still runs with every output stuck at 0 and no ngspice error; so the deck must
* measure at least one clkgen edge (e.g. rst falling after release) and use it in a figure,
* so that a failed compile fails a measure and voids the run.
*
* Ports reach Icarus in the module's declaration order: input vector [clk rst_n], output
* vector [p1 p1e p2 rst] (one vector each way; Icarus keeps the order).
*
* Timing in this co-simulation (ngspice 45, Icarus 13; a co-simulation deck of this include:
* PWL clk at 160 MHz with 100 ps edges, tran 10p, 4 frames, 20 edges measured): each output's
* 50 % point follows the 50 % point of the clk rising edge that changes it by 55.3-57.0 ps,
* the same for p1, p1e, p2 and rst, rising and falling: adc_bridge sees clk cross {vdd/2} at
* the first time point past it (0-5 ps late at a 10 ps step), 1 ps adc_bridge delay, 1 ps
* d_cosim delay, then half of the 100 ps dac_bridge edge. A coarser time step on the clk
* edge adds up to one step (tran 20p: 72 ps). The tick table holds edge for edge: p1, p1e
* rise at tick 1, p1e falls at tick 16, p1 at tick 17, p2 rises at tick 18, falls at tick 0.
* Time step: ngspice 45 stopped a 10p-step run of a PWL clk plus a static sky130 buffer with
* "Timestep too small" at 481.2 ns, with or without this include;
* a maximum step not commensurate with the clk edges (tran 10p 900n 0 9.7p) ran through.
* Reset: rst_n's fall resets the outputs within the same delays (asynchronous). With rst_n low
* from time 0 there is no falling edge for Icarus to see: p1, p1e, p2 and rst read 0 until
* the first clk rising edge, where the synchroniser clears and rst rises (the phases are
* already in their reset state; rst is late by at most one clk period).

* inputs: analog -> digital, threshold at mid-supply, 1 ps delay
aclkgen_in [clk rst_n] [clkgen_d_clk clkgen_d_rst_n] clkgen_adc
.model clkgen_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* the RTL: one input vector, one output vector, 1 ps output delay
aclkgen [clkgen_d_clk clkgen_d_rst_n] [clkgen_d_p1 clkgen_d_p1e clkgen_d_p2 clkgen_d_rst] clkgen_rtl
.model clkgen_rtl d_cosim simulation="ivlng" sim_args=["th_clkgen.vvp"] delay=1p

* outputs: digital -> analog, 0..vdd, 100 ps edges; undefined reads mid-supply
aclkgen_out [clkgen_d_p1 clkgen_d_p1e clkgen_d_p2 clkgen_d_rst] [p1 p1e p2 rst] clkgen_dac
.model clkgen_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p)
