# ----------------------------------------------------------------------
# figures.tcl  timing and antennas of the routed band select
# ----------------------------------------------------------------------

set results $::env(RESULTS_DIR)
set out     $::env(REPORTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc section {path title} {
  set handle [open $path a]
  puts $handle "section $title"
  close $handle
}

# worst setup and hold paths at each corner, derated as the flow timed them
set timing $out/figures_timing.rpt
file delete -force $timing
foreach corner {slow fast} {
  section $timing "setup $corner"
  report_checks -path_delay max -corner $corner -digits 6 >> $timing
  section $timing "hold $corner"
  report_checks -path_delay min -corner $corner -digits 6 >> $timing
}

# The derate is read back as the ratio of one register path's arrival
# with and without it, late for max and early for min.
set registers [list -from [all_registers -clock_pins] -to [all_registers -data_pins]]
foreach state {derated plain} {
  if {$state eq "plain"} {
    unset_timing_derate
  }
  foreach corner {slow fast} {
    section $timing "late $corner $state"
    report_checks -path_delay max -corner $corner -digits 6 {*}$registers >> $timing
    section $timing "early $corner $state"
    report_checks -path_delay min -corner $corner -digits 6 {*}$registers >> $timing
  }
}

check_antennas -report_file $out/figures_antenna.rpt
