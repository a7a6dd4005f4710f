# sta_corner.tcl: OpenSTA (in openroad) on the final layout of th_clkgen at one corner, with
# that corner's Liberty loaded alone. Run by benches/flow.py, once a corner:
#   openroad -exit -no_init -threads 1 flow/sta_corner.tcl
# with, in the environment:
#   TH_ODB    the flow's 6_final.odb             TH_LIB  the corner's Liberty
#   TH_RCX    OpenRCX rules of the corner        TH_SDC  flow/constraint.sdc
#   TH_OUT    folder for the corner's SPEF       TH_CORNER  the corner's name (slow, fast)
# Parasitics are extracted afresh from the routed layout with the kit's OpenRCX rules (max
# RC at slow, min RC at fast); the SDC is read with the tree built, so that the port budgets
# count from the registers' mean clock arrival at this corner. Prints lines 'sta: NAME = VALUE'
# (ns, um2, counts) for benches/flow.py; any error ends the run with a non-zero exit.
foreach var {TH_ODB TH_LIB TH_RCX TH_SDC TH_OUT TH_CORNER} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "sta_corner: $var is not set" }
}
foreach var {TH_ODB TH_LIB TH_RCX TH_SDC} {
  if {![file exists $::env($var)]} { error "sta_corner: $var: no file $::env($var)" }
}

read_db $::env(TH_ODB)
read_liberty $::env(TH_LIB)

set spef [file join $::env(TH_OUT) "6_final_$::env(TH_CORNER).spef"]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TH_RCX)
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
source $::env(TH_SDC)
set_propagated_clock [all_clocks]
# the SDC's set_load comes after the first read of the parasitics: read them again
read_spef $spef

# every endpoint must be constrained: unconstrained ones are counted, not skipped
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_check_types -recovery -removal

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
puts "sta: setup_slack_ns = [format %.4f [sta::time_sta_ui $setup]]"
puts "sta: hold_slack_ns = [format %.4f [sta::time_sta_ui $hold]]"
puts "sta: max_slew_violations = [sta::max_slew_violation_count]"
puts "sta: max_cap_violations = [sta::max_capacitance_violation_count]"
puts "sta: max_fanout_violations = [sta::max_fanout_violation_count]"

# check_setup: unconstrained endpoints, unclocked registers, combinational loops, clocks; it
# prints what it finds and returns 1 when it found nothing (as seen with OpenROAD 26Q2: 1 on
# this SDC, 0 with the output delays left out and four unconstrained endpoints)
set setup_clean [check_setup -verbose -unconstrained_endpoints -no_clock -loops -multiple_clock -generated_clocks]
if {$setup_clean ni {0 1}} { error "sta_corner: check_setup returned '$setup_clean', neither 0 nor 1" }
puts "sta: check_setup_issues = [expr {$setup_clean ? 0 : 1}]"
