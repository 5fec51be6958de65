# eq4 static timing at the corner of $LIBERTY
if {![info exists ::env(LIBERTY)]} {
    puts stderr "sta.tcl: set LIBERTY to a Liberty file"
    exit 1
}

read_liberty $::env(LIBERTY)
read_verilog block/eq4.v
link_design eq4
read_sdc block/eq4.sdc

report_checks -path_delay min_max
report_tns
report_wns
report_check_types -max_slew -max_capacitance -violators
