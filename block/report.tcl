# ----------------------------------------------------------------------
# report.tcl   Timing and figures of a routed eladia block
# ----------------------------------------------------------------------

read_db $env(ELADIA_ODB)
foreach lib $env(ELADIA_LIBS) {
    read_liberty $lib
}
read_sdc $env(ELADIA_SDC)
read_spef $env(ELADIA_SPEF)
set_propagated_clock [all_clocks]

set block [ord::get_db_block]

# ----------------------------------------------------------------------
# Cells, die and utilisation
# ----------------------------------------------------------------------

array set masters {}
set placed_area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if {![info exists masters($name)]} {
        set masters($name) 0
    }
    incr masters($name)
    if {[$master getType] ne "CORE_SPACER"} {
        set placed_area [expr {$placed_area + [$master getWidth] * [$master getHeight]}]
    }
}
foreach name [lsort [array names masters]] {
    puts "eladia_report master $name $masters($name)"
}

set unit [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
puts [format "eladia_report die %.3f %.3f" [expr {[$die dx] / double($unit)}] [expr {[$die dy] / double($unit)}]]
puts [format "eladia_report utilisation %.2f" [expr {100.0 * $placed_area / ([$core dx] * double([$core dy]))}]]

# ----------------------------------------------------------------------
# PC nets
# ----------------------------------------------------------------------

foreach phase {pc0 pc1 pc2 pc3} {
    if {[$block findNet $phase] ne "NULL"} {
        report_wire_length -net $phase -detailed_route
    }
}

# ----------------------------------------------------------------------
# Slack by clock
# ----------------------------------------------------------------------

# A clock with no path ending on it reports none.
proc worst_slack {clock delay} {
    set paths [find_timing_paths -path_group $clock -path_delay $delay -group_path_count 1]
    if {[llength $paths] == 0} {
        return none
    }
    return [format "%.4f" [get_property [lindex $paths 0] slack]]
}

foreach clock {pc0 pc1 pc2 pc3 clk} {
    puts "eladia_report slack $clock [worst_slack $clock max] [worst_slack $clock min]"
}

# ----------------------------------------------------------------------
# Unconstrained endpoints
# ----------------------------------------------------------------------

puts "eladia_report unconstrained_begin"
check_setup -verbose -unconstrained_endpoints
puts "eladia_report unconstrained_end"
