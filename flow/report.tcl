# Rule and timing figures of the routed controller, read from its final database

foreach name {ODB SDC FIGURES CORNERS PDK_ROOT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set work [file dirname $::env(FIGURES)]
file delete $::env(FIGURES)

# Liberty and design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  set libraries [string toupper $corner]_LIB_FILES
  if { ![info exists ::env($libraries)] || [llength $::env($libraries)] == 0 } {
    error "$libraries is not set"
  }
  foreach library $::env($libraries) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Routing, DRC and antennas
# These are counted before the extraction, because after it the DRC checker
# reported about 200 false shorts and spacing faults on this block.
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $terminals > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
drt::check_drc -output_file $work/drc.rpt -marker_name FINAL_DRC
set markers [$block findMarkerCategory FINAL_DRC]
if { $markers eq "NULL" } {
  error "the DRC check left no result"
}
set drc [$markers getMarkerCount]
set antenna [check_antennas -report_file $work/antenna.rpt]
if { ![string is integer -strict $antenna] } {
  error "the antenna check returned no count"
}
puts "route: $unrouted unrouted nets, $drc DRC markers, $antenna antenna violations"

# Parasitics
# The flow extracts with the platform's nominal rules. Here slow takes the kit's
# maximum RC and fast its minimum, so both ends of the wire spread are signed.
set rc_rules {slow max fast min}
foreach corner $::env(CORNERS) {
  if { ![dict exists $rc_rules $corner] } {
    error "no RC rules for corner $corner"
  }
  set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.[dict get $rc_rules $corner].calibre
  define_process_corner -ext_model_index 0 $corner
  extract_parasitics -ext_model_file $rules
  write_spef $work/$corner.spef
  read_spef -corner $corner $work/$corner.spef
}

# Constraints complete
if { ![check_setup -verbose] } {
  error "the constraints leave paths untimed"
}

# Slack at each corner
set setup_slack {}
set hold_slack {}
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  foreach slack [list $setup $hold] {
    if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
      error "no constrained path at corner $corner"
    }
  }
  puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
  lappend setup_slack $setup
  lappend hold_slack $hold
}

# Figures
set figures [open $::env(FIGURES) w]
puts $figures "route_violations = [expr { $unrouted + $drc + $antenna }]"
puts $figures [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_slack]]
puts $figures [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_slack]]
close $figures
