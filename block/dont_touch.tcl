# ----------------------------------------------------------------------
# dont_touch.tcl   Keep the PC and dual-rail nets as the netlist has them
# ----------------------------------------------------------------------

set adiabatic_pins {PC Y Y_N A A_N B B_N}
set block [ord::get_db_block]

foreach inst [$block getInsts] {
    if {![string match "el_*" [[$inst getMaster] getName]]} {
        continue
    }
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && [lsearch -exact $adiabatic_pins [[$iterm getMTerm] getName]] >= 0} {
            $net setDoNotTouch 1
        }
    }
}

foreach phase {pc0 pc1 pc2 pc3} {
    set net [$block findNet $phase]
    if {$net ne "NULL"} {
        $net setDoNotTouch 1
    }
}
