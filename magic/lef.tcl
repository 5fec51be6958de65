# Abstract of one cell: env CELL, GDS and LEF give the cell and the paths
set cell $env(CELL)
set width $env(WIDTH)

gds read $env(GDS)
load $cell
select top cell

# Outline from the row box, not from the wells that hang over it. FIXED_BBOX is read in
# lambda (0.01 um) after gds read, not in the internal units that box values gives.
property FIXED_BBOX "0 0 [expr {round($width * 100)}] 408"
property LEFclass CORE
property LEFsite judcel_12t
property LEFsymmetry "X Y"

port makeall
foreach {name use} {VPWR power VGND ground VPB power VNB ground} {
    if {![catch {port $name index}]} {
        port $name use $use
        port $name class inout
    }
}
foreach {name class} $env(SIGNALS) {
    port $name use signal
    port $name class $class
}

lef write $env(LEF)
quit -noprompt
