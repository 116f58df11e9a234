# ----------------------------------------------------------------------
# route_row.tcl   Detailed route of a short row among hd cells
# ----------------------------------------------------------------------
#
# Run as: openroad -exit -no_init route_row.tcl, with ROUTE_PLATFORM,
# ROUTE_LEFS, ROUTE_VERILOG, ROUTE_TOP, ROUTE_PLACEMENT, ROUTE_SIZE and
# ROUTE_OUT in the environment.

set platform  $env(ROUTE_PLATFORM)
set placement $env(ROUTE_PLACEMENT)
set out       $env(ROUTE_OUT)
lassign $env(ROUTE_SIZE) width height

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
foreach lef $env(ROUTE_LEFS) {
    read_lef $lef
}
read_verilog $env(ROUTE_VERILOG)
link_design $env(ROUTE_TOP)

initialize_floorplan -die_area "0 0 $width $height" -core_area "0 0 $width $height" -site unithd
source $platform/make_tracks.tcl

# Supplies join by abutment of the rails, so the router leaves them alone
add_global_connection -net VPWR -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VGND -pin_pattern {^(VGND|VNB)$} -ground
global_connect

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

set file [open $placement]
while {[gets $file line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign $line name x y orient
    place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
}
close $file
check_placement -verbose

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

set_routing_layers -signal met1-met4
global_route -guide_file $out/route.guide
detailed_route -output_drc $out/route.drc -droute_end_iter 20 -or_seed 1 -verbose 1

# Nets left without a wire
set open 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL" || [llength [$net getITerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        puts "route_row: net [$net getName] has no wire"
        incr open
    }
}
puts "route_row: unrouted nets $open"
write_def $out/route.def
