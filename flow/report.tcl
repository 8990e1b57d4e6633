# ============================================================================
# report.tcl    Slack, area and power of the routed logic
# ============================================================================

define_corners slow fast typical
foreach corner {slow fast typical} {
  foreach library $::env(GPF_LIB_[string toupper $corner]) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(GPF_RESULTS)/6_final.odb

proc read_parasitics {} {
  foreach corner {slow fast typical} {
    read_spef -corner $corner $::env(GPF_SPEF_[string toupper $corner])
  }
}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

# The SDC picks its port reference from the loaded parasitics, and a load set
# in it reaches the delays only when the parasitics are read again.
read_parasitics
set ::clock_tree_built 1
source $::env(GPF_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1
read_parasitics

if {![check_setup -verbose]} {
  error "check_setup: a path is unconstrained or unclocked"
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max -corner $corner]]"
  puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min -corner $corner]]"
}

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -group_path_count 3
  report_checks -path_delay min -corner $corner -group_path_count 3
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

set area  0.0
set count 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  incr count
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cell_area_um2 = [format %.2f [expr {$area / $micron / $micron}]]"
puts "cell_count = $count"

# ----------------------------------------------------------------------------
# Power at typical
# ----------------------------------------------------------------------------

# After the trim the periphery's inputs are static, clk toggles at every
# crossing and comp pulses once in 100 crossings. Each pulse changes capture
# and acknowledge_base once and hit twice, which the timer cannot propagate
# around their loop, so those are set on the registers' outputs. OpenSTA takes
# a clock port's activity from its clock only, so comp is given a period of
# 100 crossings here.
set_power_activity -input -activity 0.0
set_power_activity -pins [get_pins {capture*/Q acknowledge_base*/Q}] -activity 0.01 -clock clk
set_power_activity -pins [get_pins hit*/Q] -activity 0.02 -clock clk
create_clock -name comp -period [expr {100 * [get_property [get_clocks clk] period]}] [get_ports comp]
set_propagated_clock [all_clocks]

report_power -corner typical
array set keys {-corner typical}
lassign [sta::design_power [sta::parse_scene keys]] internal switching leakage total

# switching power is the dynamic part, cell internal and net switching together
puts "switching_power_uw = [format %.4f [expr {($internal + $switching) * 1e6}]]"
puts "leakage_power_uw = [format %.4f [expr {$leakage * 1e6}]]"
puts "total_power_uw = [format %.4f [expr {$total * 1e6}]]"
