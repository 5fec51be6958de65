# Abstract of one cell: env CELL, GDS and LEF give the cell and the paths
set cell $env(CELL)
set width $env(WIDTH)

gds read $env(GDS)
load $cell
select top cell
set outline [box values]

# Outline from the row box, not from the wells that hang over it. FIXED_BBOX is read in
# lambda (0.01 um) after gds read, not in the internal units that box values gives.
property FIXED_BBOX "0 0 [expr {round($width * 100)}] 408"
property LEFclass $env(CLASS)
property LEFsite $env(SITE)
property LEFsymmetry "X Y"

# Magic grows pwell only around diffusion, which leaves the VNB label at the cell's edge on
# nothing and the fill with no pwell at all. Paint the p side of the row, as the template has it.
box values 0um 0um ${width}um $env(WELL_LINE)um
paint pwell

# lef write gives a net's shapes to its first port alone, so a tap's well contacts would hand
# both wells to the rail pins. Cut the contacts in this copy, which leaves li1 and the tap
# diffusion in place, so that VPB and VNB keep the wells.
proc internal {rect} {
    return [lmap value $rect {string cat $value i}]
}
set cut {}
foreach contact {nsc psc} {
    while 1 {
        box values {*}[internal $outline]
        select clear
        select area $contact
        if {[lindex [what -list] 0] eq ""} {
            break
        }
        lassign [select bbox] x y
        box values {*}[internal [list $x $y [expr {$x + 1}] [expr {$y + 1}]]]
        select clear
        select chunk $contact
        set piece [select bbox]
        if {[lindex [what -list] 0] eq "" || $piece in $cut} {
            error "$cell: cannot cut the $contact contact at $x $y"
        }
        lappend cut $piece
        box values {*}[internal $piece]
        erase li
        paint li
    }
}
select top cell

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
