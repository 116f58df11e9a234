# ----------------------------------------------------------------------
# constraint.sdc   Four PC phases and the static clock of an eladia block
# ----------------------------------------------------------------------

current_design [current_design]

set period  100.0
set quarter [expr {$period / 4}]

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------

# Each PC phase is high for half the period, a quarter period after the
# phase before it.
foreach phase {0 1 2 3} {
    set rise [expr {$phase * $quarter}]
    create_clock -name pc$phase -period $period -waveform [list $rise [expr {$rise + $period / 2}]] [get_ports pc$phase]
}

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# ----------------------------------------------------------------------
# Static inputs and outputs
# ----------------------------------------------------------------------

# A static input changes only while pc0 is low, between the end of its
# fall and the start of its next rise. With the nominal ramp of a quarter
# period centred on each edge, that is from an eighth to three eighths of
# the period after the fall edge. el_cmos2ad_1 then sees A still through
# its hold, which lasts to the end of the fall, and hold repair has
# nothing to pad.
set static_inputs [all_inputs -no_clocks]

set_input_delay -clock pc0 -clock_fall -min [expr {$quarter / 2}]     $static_inputs
set_input_delay -clock pc0 -clock_fall -max [expr {3 * $quarter / 2}] $static_inputs

set_output_delay -clock clk [expr {0.2 * $period}] [all_outputs]
