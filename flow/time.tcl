foreach name {CORNER LIBERTY RC_RULES ODB SDC OUT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "time.tcl: $name is not set"
    exit 1
  }
  if { $name ne "CORNER" && $name ne "OUT" && ![file exists $::env($name)] } {
    puts stderr "time.tcl: $::env($name) is missing"
    exit 1
  }
}
set corner $::env(CORNER)
set out $::env(OUT)
file mkdir $out

# One corner a session, so that no latency mixes the slow and fast views
read_liberty $::env(LIBERTY)
read_db $::env(ODB)

# PARASITICS
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# 5% on cells and nets, both ways
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# GATE OF THE COMPARATOR CLOCK
# OpenSTA infers no gating check on this AND, whose output feeds a port, not a register.
# The enable must be steady while clk is high: set up before the rising edge, held past the falling one.
# The search's enable net is clock_enable at its own top and search.clock_enable inside sdm3_logic.
set enable_nets [get_nets -quiet {clock_enable *.clock_enable}]
if { [llength $enable_nets] != 1 } {
  puts stderr "time.tcl: [llength $enable_nets] nets named clock_enable, not one"
  exit 1
}
set enable_loads [get_pins -of_objects $enable_nets -filter "direction == input"]
if { [llength $enable_loads] != 1 } {
  puts stderr "time.tcl: clock_enable drives [llength $enable_loads] pins, not the gate alone"
  exit 1
}
set gate [get_cells -of_objects $enable_loads]
if { ![string match "*and2*" [get_property [get_lib_cells -of_objects $gate] name]] } {
  puts stderr "time.tcl: clock_enable drives [get_full_name $gate], not an AND gate"
  exit 1
}
set enable_pin [get_full_name $enable_loads]
set clock_pin ""
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
  if { [get_full_name $pin] ne $enable_pin } { set clock_pin [get_full_name $pin] }
}
set_data_check -rise_from [get_pins $clock_pin] -to [get_pins $enable_pin] -setup 0
set_data_check -fall_from [get_pins $clock_pin] -to [get_pins $enable_pin] -hold 0
# A data check pairs edges a cycle early: setup goes to the next rising edge, hold to the fall that launches
set_multicycle_path 1 -setup -to [get_pins $enable_pin]
set_multicycle_path -1 -hold -to [get_pins $enable_pin]

set report $out/$corner.rpt
report_checks -path_delay min_max -to [get_pins $enable_pin] -digits 3 > $out/$corner.gate.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts "corner $corner setup_slack_ns [format %.4f [sta::time_sta_ui $setup]]"
puts "corner $corner hold_slack_ns [format %.4f [sta::time_sta_ui $hold]]"
