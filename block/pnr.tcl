# eq4 place and route on the judcel_12t rows
set platform $::env(FLOW_HOME)/platforms/sky130hd
set out $::env(BLOCK_OUT)

# Technology, site and cells
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef lef/judcel_12t.lef
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
foreach liberty $::env(CELL_LIBS) {
    read_liberty $liberty
}
read_verilog block/eq4.v
link_design eq4
read_sdc block/eq4.sdc
source $platform/setRC.tcl

# Floorplan: four rows inside a margin of one row
initialize_floorplan -site judcel_12t -die_area {0 0 32.2 24.48} -core_area {4.6 4.08 27.6 20.4}
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2

# Taps every 12 um, and one at each end of every row
# tapcell staggers the rows, so inner rows get a tap only every 24 um, and no row gets one at its
# ends unless the tap is also the endcap. Each diffusion then lies within 12 um sideways and half
# a row (2.04 um) upright of a tap in its own row, 12.2 um at worst, and the 2.8 um left of the
# kit's 15 um (LU.2, LU.3) covers taps moved to a free site and a reach measured from the contact.
tapcell -distance 12 -tapcell_master judcel_tap_1 -endcap_master judcel_tap_1

# Power: met1 follow-pins on the rails, met4 straps
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 11.5 -offset 3.45
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# Placement
global_placement -density 0.5
detailed_placement
filler_placement judcel_fill_1
check_placement -verbose

# Routing
set_routing_layers -signal met1-met5
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -verbose 0

# Results
report_wire_length -net * -summary
report_design_area
write_db $out/eq4.odb
write_def $out/eq4.def
write_verilog $out/eq4_routed.v
