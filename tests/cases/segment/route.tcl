# OpenROAD places asseg_w16 as a macro beside two kit buffers that drive D and EN, and routes them
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $stdcell/lef/sg13g2_tech.lef
read_lef $stdcell/lef/sg13g2_stdcell.lef
read_lef $::env(SEGMENT_LEF)
read_liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $::env(CASE)/route.v
link_design top
initialize_floorplan -die_area "0 0 80 60" -core_area "5 5 75 55" -site CoreSite
make_tracks
set segment [[ord::get_db_block] findInst useg]
$segment setOrigin 30000 30240
$segment setPlacementStatus FIRM
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_io -density 0.5
detailed_placement
global_route
detailed_route -droute_end_iter 10
puts "segment_route: [detailed_route_num_drvs] violations after detailed routing"
foreach name {d e pad} {
    set net [[ord::get_db_block] findNet $name]
    set wires [$net getWire]
    puts "segment_route: net $name [expr {$wires eq "NULL" ? "unrouted" : "routed"}]"
}
