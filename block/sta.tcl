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

# Worst slacks for scripts
# OpenSTA reads the nochange groups of the clocked cells but never checks them. The Verilog
# models report those violations in simulation instead.
# Without a constrained path OpenSTA gives an infinite slack rather than an error.
set_cmd_units -time ns
foreach {check min_max} {setup -max hold -min} {
    if {[catch {worst_slack $min_max} slack] || [catch {expr {abs($slack) < 1e30}} found] || !$found} {
        puts stderr "sta.tcl: no worst $check slack, no constrained $check path"
        exit 1
    }
    puts [format "worst %s slack: %.3f" $check $slack]
}
