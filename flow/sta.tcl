proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sta.tcl: environment variable $name is not set"
    }
    if {$name ne "SEQ_CORNER" && ![file readable $::env($name)]} {
        error "sta.tcl: cannot read $::env($name)"
    }
    return $::env($name)
}
set corner  [need SEQ_CORNER]
set liberty [need SEQ_LIBERTY]
set odb     [need SEQ_ODB]
set spef    [need SEQ_SPEF]
set sdc     [need SEQ_SDC_FILE]

# DESIGN AT ONE CORNER
read_liberty $liberty
read_db $odb
set ::clock_tree_built 1
source $sdc
read_spef $spef

# PATHS
puts "corner $corner, [file tail $liberty]"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# WORST SLACKS
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
