# ----------------------------------------------------------------------
# mag2gds.tcl   Committed Magic layout to GDS for the block
# ----------------------------------------------------------------------
#
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> mag2gds.tcl
# with ELADIA_MAG (path without .mag) and ELADIA_GDS in the environment.

set mag $env(ELADIA_MAG)
set gds $env(ELADIA_GDS)

load $mag -silent
select top cell
gds write $gds
quit -noprompt
