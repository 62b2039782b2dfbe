# OpenROAD stage 2: placement, decaps, and the first build's fill.
source vars.tcl
set_thread_count $threads
read_db 1_floorplan.odb
# The self-tapped drivers abut their neighbours: every cell's implants reach its edge (templates/edge_implant.py).
foreach f $fixed_left {
    lassign $f inst x y orient
    place_inst -name $inst -location [list $x $y] -orientation $orient -status FIRM
}
global_placement -density $density -skip_io
detailed_placement
check_placement -verbose
# insert_decap places decaps where the IR-drop map of VPWR is worst. The map needs instance powers; the
# Liberty's internal-power tables are not readable by OpenSTA's power calculation (README, Block), so every
# instance gets the same nominal power and the map only orders the candidate gaps.
set_pdnsim_net_voltage -net VPWR -voltage $vdd
foreach inst [[ord::get_db_block] getInsts] { set_pdnsim_inst_power -inst [$inst getName] -power 1e-9 }
analyze_power_grid -net VPWR
insert_decap -target_cap $decap_target -cells $decap_cells
global_connect
check_placement -verbose
# Fill: the fast build's fill in every gap, then removed from odd rows, which stage 3 fills with the
# sleep-lean build's (a second filler_placement in the same process does not see the first one's cells).
filler_placement -prefix FILL_FAST_ $fills_fast
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match FILL_FAST_* [$inst getName]]} {
        lassign [$inst getLocation] x y
        if {[expr {(($y - $core_y0) / $row_height) % 2}] == 1} { odb::dbInst_destroy $inst }
    }
}
global_connect
write_db 2_place.odb
puts "ULVB_STAGE_DONE place"
