# ----------------------------------------------------------------------
# lef.tcl   LEF abstract of one Magic layout
# ----------------------------------------------------------------------
#
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> lef.tcl
# with ELADIA_CELL, ELADIA_MAG and ELADIA_LEF in the environment.

set cell $env(ELADIA_CELL)
set mag  $env(ELADIA_MAG)
set lef  $env(ELADIA_LEF)

load $mag
select top cell
lef write $lef
quit -noprompt
