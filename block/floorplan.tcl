# ----------------------------------------------------------------------
# floorplan.tcl   Keep every placed cell and adiabatic net as written
# ----------------------------------------------------------------------

# Only the netlist's own instances exist before the floorplan, so each of
# them keeps its master through every later repair.
foreach inst [[ord::get_db_block] getInsts] {
    $inst setDoNotTouch 1
}

source [file join [file dirname [info script]] dont_touch.tcl]
