# Static timing of a routed block at the corner of $LIBERTY
foreach name {LIBERTY NETLIST SPEF SDC} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        puts stderr "sta.tcl: set $name to a file"
        exit 1
    }
}
set_cmd_units -time ns -capacitance pF

set failures 0
proc fail {message} {
    incr ::failures
    puts "FAIL: $message"
}

proc captured {command} {
    sta::redirect_string_begin
    set code [catch {uplevel 1 $command} result]
    set text [sta::redirect_string_end]
    if {$code} {
        error $result
    }
    return $text
}

proc finite {value} {
    expr {[string is double -strict $value] && abs($value) < 1e29}
}

# Design and parasitics
set stream [open $::env(NETLIST)]
set modules [regexp -all -inline {\ymodule\s+([A-Za-z_][A-Za-z0-9_$]*)} [read $stream]]
close $stream
if {[llength $modules] != 2} {
    puts stderr "sta.tcl: $::env(NETLIST) holds [expr {[llength $modules] / 2}] modules, not one"
    exit 1
}
if {[catch {
    read_liberty $::env(LIBERTY)
    read_verilog $::env(NETLIST)
    link_design [lindex $modules 1]
    read_sdc $::env(SDC)
    read_spef $::env(SPEF)
} error]} {
    puts stderr "sta.tcl: $error"
    exit 1
}

set annotation [captured {report_parasitic_annotation -report_unannotated}]
puts $annotation
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
    fail "cannot read report_parasitic_annotation"
} elseif {$unannotated || $partial} {
    fail "$unannotated nets without parasitics and $partial with only some"
}

# Constraints
if {![check_setup -verbose]} {
    fail "check_setup found the problems above"
}

# Paths
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min_max -group_path_count 100 -format end -digits 3

# Slew, capacitance and pulse width
set violations [captured {report_check_types -max_slew -max_capacitance -min_capacitance -min_pulse_width -violators}]
set counted [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
if {[string trim $violations] ne "" || $counted} {
    puts $violations
    fail "slew, capacitance or pulse width violated"
} else {
    puts "max_transition, max_capacitance, min_capacitance, min_pulse_width: no violation"
}

# No-change windows of the clocked cells
# OpenSTA reads the nochange groups and never checks them. A data pin with a setup_rising check
# must not be reached from a rising clock edge, and must not change before its own CLK falls.
puts "\nNo-change window ends"
puts [format "%-24s %10s %10s %10s" Pin "Data" "CLK falls" Margin]
set clock_pins {}
foreach instance [get_cells *] {
    foreach arcs [[get_lib_cells -of_objects $instance] timing_arc_sets] {
        if {[$arcs role] ne "setup" || [[lindex [$arcs timing_arcs] 0] from_edge] ne "^"} {
            continue
        }
        set clock [get_pins [get_name $instance]/[get_name [$arcs from]]]
        set data [get_pins [get_name $instance]/[get_name [$arcs to]]]
        if {[get_full_name $clock] ni $clock_pins} {
            lappend clock_pins [get_full_name $clock]
        }
        if {[llength [find_timing_paths -rise_from [all_clocks] -to $data -path_delay min_max]]} {
            report_checks -rise_from [all_clocks] -to $data -path_delay min_max -format full_clock_expanded
            fail "[get_full_name $data] is reached from a rising clock edge, inside its no-change window"
        }
        set change [expr {min([get_property $data arrival_min_rise], [get_property $data arrival_min_fall])}]
        set falls [get_property $clock arrival_max_fall]
        if {![finite $change] || ![finite $falls]} {
            fail "[get_full_name $data] or [get_full_name $clock] has no arrival"
            continue
        }
        puts [format "%-24s %10.3f %10.3f %10.3f" [get_full_name $data] $change $falls [expr {$change - $falls}]]
        if {$change < $falls} {
            fail "[get_full_name $data] changes before [get_full_name $clock] falls"
        }
    }
}

# Clock tree
# OpenSTA finds no launching register in a block whose clocked cells are all DCVSL, so
# report_clock_skew has no pair of clock pins. The table gives the tree's arrival at each
# clocked cell instead, and the skew is their spread.
report_clock_skew -setup -digits 3
report_clock_skew -hold -digits 3
puts "\nClock at the clocked cells"
puts [format "%-24s %10s %10s" Pin Rise Fall]
set rises {}
foreach name $clock_pins {
    set rise [get_property [get_pins $name] arrival_max_rise]
    set fall [get_property [get_pins $name] arrival_max_fall]
    if {![finite $rise] || ![finite $fall]} {
        fail "no clock reaches $name"
        continue
    }
    puts [format "%-24s %10.3f %10.3f" $name $rise $fall]
    lappend rises $rise
}
if {[llength $rises]} {
    puts [format "clock skew over %d clocked cells: %.3f" [llength $rises]\
        [expr {[tcl::mathfunc::max {*}$rises] - [tcl::mathfunc::min {*}$rises]}]]
} else {
    puts "no clocked cell"
}

# Worst slacks for scripts
foreach {check min_max} {setup -max hold -min} {
    if {[catch {worst_slack $min_max} slack] || ![finite $slack]} {
        fail "no worst $check slack, no constrained $check path"
        continue
    }
    puts [format "worst %s slack: %.3f" $check $slack]
    if {$slack < 0} {
        fail "negative $check slack"
    }
}

if {$failures} {
    puts "sta.tcl: $failures failures"
    exit 1
}
