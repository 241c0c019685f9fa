# ======================================================================
# common.tcl  Drawing helpers shared by the layout scripts
# ======================================================================

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 with 0.05 um of both metals on every side
proc via {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Cut field of via1 to via4 over an area, with 0.05 um of both metals
# around it. Magic fills the area with as many cuts as the rules allow.
proc viafield {cut x1 y1 x2 y2} {
    set level [string index $cut end]
    foreach metal [list m$level m[expr {$level + 1}]] {
        rect $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

proc vline {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pin {name x1 y1 x2 y2 {layer m2}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# The generators draw at the origin of the edit cell, so each device is
# drawn once in a cell of its own, then placed and flattened. An
# orientation of 90 turns it clockwise, which puts top pads on the right.
proc device {name generator parameters} {
    load $name -force
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
}

proc place {name x y {orientation 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    flatten -doinplace [getcell $name $orientation child 0 0]
}

# Cells are written to build/layout under their own name, because save
# with a path renames the cell.
set layoutdir [file normalize build/layout]
file mkdir $layoutdir
addpath $layoutdir

proc write_cell {name} {
    select top cell
    cd $::layoutdir
    save $name
    gds write $name
}
