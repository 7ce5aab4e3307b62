# ============================================================================
# timing.tcl  Routed sequencer timed at one Liberty corner
# ============================================================================

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if { ![info exists ::env($name)] } {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

# ---- Design ------------------------------------------------------------------

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# ---- Checks ------------------------------------------------------------------

set sta_recovery_removal_checks_enabled 1

report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ---- Size --------------------------------------------------------------------

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set core  [$block getCoreArea]

set cells 0
foreach instance [$block getInsts] {
  if { ![[$instance getMaster] isFiller] } {
    incr cells
  }
}

puts [format "core area %.1f um2" [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]]
puts "standard cells $cells"
