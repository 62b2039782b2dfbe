# OpenROAD stage 3: the second build's fill, global and detailed routing, parasitics, outputs.
source vars.tcl
set_thread_count $threads
read_db 2_place.odb
filler_placement -prefix FILL_LEAN_ $fills_lean
global_connect
check_placement -verbose
set_routing_layers -signal $min_layer-$max_layer
global_route
detailed_route -output_drc 3_route_drc.rpt -or_seed $seed
define_process_corner -ext_model_index 0 $rc_corner
extract_parasitics -ext_model_file $rcx_rules
write_spef $design.spef
write_def $design.def
write_verilog $design.v
write_verilog -include_pwr_gnd $design.pg.v
write_db 3_route.odb
puts "ULVB_STAGE_DONE route"
