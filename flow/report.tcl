# LIBERTY AND LAYOUT
define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_liberty -corner typical $::env(TYPICAL_LIB_FILES)
read_db $::env(RESULTS)/6_final.odb

# CONSTRAINTS AND PARASITICS
# The flow extracts one set of parasitics, and every corner takes it.
set ::clock_tree_built 1
source $::env(INVEL_SDC)
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef
read_spef -corner typical $::env(RESULTS)/6_final.spef

# SLACK
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = [sta::worst_slack -max -scene $corner]"
  puts "hold_slack_${corner}_ns = [sta::worst_slack -min -scene $corner]"
}

# CLOCK TO OUTPUT
# Arrival at each output pin from the rising edge at clk, through the tree, derated late. The typical
# corner is timed for the benches' controller delay alone.
foreach corner {slow fast typical} {
  foreach port [get_ports {code[*] rst_cyc dec_cyc busy cal_done}] {
    set name [regsub -all {[][]} [get_full_name $port] ""]
    set path [find_timing_paths -to $port -path_delay max -scenes $corner]
    set points [get_property $path points]
    puts "clk_to_${name}_${corner}_ns = [get_property [lindex $points end] arrival]"
  }
}

# ELECTRICAL LIMITS
# The fanout count crashes OpenROAD unless a check report has run first, so the report comes ahead of it.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"

# ANTENNAS AND PLACEMENT
puts "antenna_nets = [check_antennas]"
set placement_errors [catch {check_placement}]
puts "placement_errors = $placement_errors"

# UNROUTED NETS
# Every signal net with two or more pins must carry routed wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted net [$net getName]"
  }
}
puts "unrouted_nets = $unrouted"
