# ----------------------------------------------------------------------
# floorplan.tcl   Keep every placed cell and adiabatic net as written
# ----------------------------------------------------------------------

# Only the netlist's own instances exist before the floorplan, so each
# eladia cell keeps its master through every later repair. The kit's
# flip-flops stay free, since clock-tree synthesis must reconnect their
# clock pins to its buffers.
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match "el_*" [[$inst getMaster] getName]]} {
        $inst setDoNotTouch 1
    }
}

source [file join [file dirname [info script]] dont_touch.tcl]
