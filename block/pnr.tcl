# Block place and route on the judcel_12t rows, with the settings of platform/judcel/config.mk
set design $::env(DESIGN_NAME)
set out $::env(BLOCK_OUT)

# Technology, site and cells
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
foreach lef $::env(ADDITIONAL_LEFS) {
    read_lef $lef
}
foreach liberty $::env(LIB_FILES) {
    read_liberty $liberty
}
read_verilog $::env(VERILOG_FILES)
link_design $design
read_sdc $::env(SDC_FILE)
source $::env(LAYER_PARASITICS_FILE)

# Floorplan: four rows inside a margin of one row
initialize_floorplan -site $::env(PLACE_SITE) -die_area {0 0 32.2 24.48} -core_area {4.6 4.08 27.6 20.4}
source $::env(MAKE_TRACKS)
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V) -min_distance 2

# Taps and power
source $::env(TAPCELL_TCL)
source $::env(PDN_TCL)
pdngen

# Placement
global_placement -density 0.5
detailed_placement
check_placement -verbose
report_design_area
filler_placement $::env(FILL_CELLS)
check_placement -verbose

# Routing
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -verbose 0
report_wire_length -net * -summary

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$design.spef

# Results
# Fills and taps leave the netlist by their LEF class, since OpenSTA has nothing in them to time
set physical {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
            lappend physical [$master getName]
        }
    }
}
write_db $out/$design.odb
write_def $out/$design.def
write_verilog -remove_cells $physical $out/${design}_routed.v
