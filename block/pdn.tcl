# ----------------------------------------------------------------------
# pdn.tcl   Let the power grid reach the dont_touch cells
# ----------------------------------------------------------------------

# global_connect skips a dont_touch instance, which would leave the supply
# pins of every placed cell open. The mark is lifted for the power grid
# step and put back by its closing hook.
if {[info exists ::eladia_kept]} {
    foreach inst $::eladia_kept {
        $inst setDoNotTouch 1
    }
    unset ::eladia_kept
} else {
    set ::eladia_kept [list]
    foreach inst [[ord::get_db_block] getInsts] {
        if {[$inst isDoNotTouch]} {
            lappend ::eladia_kept $inst
            $inst setDoNotTouch 0
        }
    }
}
