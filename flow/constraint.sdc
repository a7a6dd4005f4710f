# constraint.sdc: th_clkgen (rtl/th_clkgen.sv), clk = 32 x fs = 160 MHz, one tick = 6.25 ns.
# Read by the flow (flow/config.mk) before and again after the clock tree (flow/post_cts.tcl),
# and by flow/sta_corner.tcl at each corner on the final layout (benches/flow.py).
#
# Port budgets count from the mean clock arrival at the registers (at_mean_arrival, from
# signoff's /opt/signoff/sdc.tcl): '-clock clk' before the tree, a reference pin after it.
#
# Outputs p1 p1e p2 rst drive the phase drivers of th_core, which are level-driven and latch
# nothing. The one-tick gaps between the phases (tick 0: p2 low before p1/p1e rise; tick 17:
# p1 low before p2 rises; p1e one tick before p1) are only as wide as the spread of the edges:
# an output delay of 60 % of the period (3.75 ns) makes every phase edge land within 2.5 ns of
# the registers' clock edge, so each gap stays at least 6.25 - 2.5 = 3.75 ns wide at any corner.
# The -min of 0 asks that no edge leaves before the clock edge (the hold side of that spread).
#
# rst_n is asynchronous: it clears the two-flop synchroniser directly and its release is
# synchronised there, so it has no input delay to a clock. It keeps a bound, not a false path:
# at most one tick from the pin to the synchroniser's clear pins (set_max_delay
# -ignore_clock_latency, setup side only; the hold side is removed by set_false_path -hold).
# The synchroniser's output (the internal arst_n) is clocked and timed as any register path
# (recovery and removal at the flip-flops it clears).

current_design th_clkgen

set th_period 6.25
create_clock -name clk -period $th_period [get_ports clk]
# clk comes from outside th; 0.2 ns setup and 0.05 ns hold allowance for its jitter and for
# the tree's corner-to-corner spread
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads: a mid-size buffer drives each input; each output sees the first
# inverter of a phase driver in th_core plus its wire, taken as 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

source /opt/signoff/sdc.tcl
set th_outside [at_mean_arrival clk]
set th_outputs [get_ports {p1 p1e p2 rst}]
set_output_delay {*}$th_outside -max [expr {0.60 * $th_period}] $th_outputs
set_output_delay {*}$th_outside -min 0.0 $th_outputs

# rst_n: asynchronous reset input, bounded to one tick (setup side); no hold check
set_max_delay $th_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
