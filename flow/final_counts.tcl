# final_counts.tcl: the cells of th_clkgen's final layout, counted from the flow's 6_final.odb.
# Run by benches/flow.py: openroad -exit -no_init -threads 1 flow/final_counts.tcl, with TH_ODB
# set. A cell with at least one signal pin is a standard cell of the logic (clock buffers,
# port and hold buffers and tie cells among them); one with power pins only (fill, tap, decap)
# is counted apart. Prints lines 'count: NAME = VALUE' for benches/flow.py.
if {![info exists ::env(TH_ODB)] || ![file exists $::env(TH_ODB)]} {
  error "final_counts: TH_ODB is not set or names no file"
}
read_db $::env(TH_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

set n_logic 0
set n_phys 0
set a_logic 0.0
set a_phys 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set signal 0
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} { set signal 1; break }
  }
  set area [expr {double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
  if {$signal} {
    incr n_logic
    set a_logic [expr {$a_logic + $area}]
  } else {
    incr n_phys
    set a_phys [expr {$a_phys + $area}]
  }
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / ($dbu * $dbu)}]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]

puts "count: cell_count = $n_logic"
puts "count: fill_tap_decap_count = $n_phys"
puts "count: cell_area_um2 = [format %.2f $a_logic]"
puts "count: fill_tap_decap_area_um2 = [format %.2f $a_phys]"
puts "count: core_area_um2 = [format %.2f $core_area]"
puts "count: die_area_um2 = [format %.2f $die_area]"
