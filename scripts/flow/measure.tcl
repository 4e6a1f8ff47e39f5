# ------------------------------------------------------------------------------
# measure.tcl    routed sequencer slacks and violation count
# ------------------------------------------------------------------------------

source $::env(FLOW_VARS)

set results $::env(RESULTS_DIR)
set odb     $results/6_final.odb
set spef    $results/6_final.spef
set drc     $::env(REPORTS_DIR)/5_route_drc.rpt

foreach file [list $odb $spef $drc $::env(SDC_FILE)] {
    if {![file exists $file]} {
        error "$file is missing"
    }
}

proc checked {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$name read as '$value'"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# Design at both corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The 5% derate is set here too, so the figures keep it whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Routed parasitics (OpenRCX)
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $spef
}
report_parasitic_annotation -report_unannotated

if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}

# Worst slacks
set setup {}
set hold  {}
foreach corner $::env(CORNERS) {
    lappend setup [checked "$corner setup slack" [worst_slack -corner $corner -max]]
    lappend hold  [checked "$corner hold slack"  [worst_slack -corner $corner -min]]
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded
}
puts "setup slacks $::env(CORNERS): $setup"
puts "hold slacks $::env(CORNERS): $hold"

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

# Detailed routing writes one 'violation type:' entry a marker, and an empty
# file when it ends clean.
set handle [open $drc]
set text   [read $handle]
close $handle
set drc_count [regexp -all -line {^\s*violation type:} $text]
if {$drc_count == 0 && [string trim $text] ne ""} {
    error "$drc holds no violation entries but is not empty"
}

set antenna_count [checked "antenna violations" [check_antennas]]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set handle [open $::env(FLOW_FIGURES) w]
puts $handle [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts $handle [format "hold_slack_ns = %.4f"  [tcl::mathfunc::min {*}$hold]]
puts $handle "violations = [expr {$drc_count + $antenna_count}]"
close $handle
