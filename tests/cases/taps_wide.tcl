# taps_wide placed by block/pnr.tcl on six rows of a 100 um core
#
# pnr.tcl names eq4's netlist, constraints and die, so this script redirects those commands and
# then sources it, keeping its taps, power grid, placement and fillers. Routing is left out
# because every diffusion and tap is in place once the fillers are. The outputs keep eq4's
# names in BLOCK_OUT.

# Netlist and die
rename read_verilog eq4_read_verilog
proc read_verilog {path} {
    eq4_read_verilog tests/cases/taps_wide.v
}

rename link_design eq4_link_design
proc link_design {name} {
    eq4_link_design taps_wide
}

proc read_sdc {path} {}

rename initialize_floorplan eq4_initialize_floorplan
proc initialize_floorplan {args} {
    eq4_initialize_floorplan {*}[dict merge $args {-die_area {0 0 109.2 32.64} -core_area {4.6 4.08 104.6 28.56}}]
}

# No routing
foreach command {set_routing_layers global_route detailed_route report_wire_length} {
    rename $command {}
    proc $command {args} {}
}

source block/pnr.tcl
