# taps_wide placed by block/pnr.tcl on six rows of a 100 um core
#
# pnr.tcl sets eq4's die and reads the SDC it is given, so this script widens the die, skips the
# SDC and then sources it, keeping its taps, power grid, placement and fillers. Routing and
# extraction are left out because every diffusion and tap is in place once the fillers are.

proc read_sdc {path} {}

rename initialize_floorplan eq4_initialize_floorplan
proc initialize_floorplan {args} {
    eq4_initialize_floorplan {*}[dict merge $args {-die_area {0 0 109.2 32.64} -core_area {4.6 4.08 104.6 28.56}}]
}

# No routing or extraction
foreach command {set_routing_layers global_route detailed_route report_wire_length define_process_corner
                 extract_parasitics write_spef} {
    rename $command {}
    proc $command {args} {}
}

source block/pnr.tcl
