# ======================================================================
# spequad_core.tcl  Placement and routing of the multiplier core
# ======================================================================

source [file join [file dirname [info script]] common.tcl]

# via2 and via3 on 0.4 um pads, which meet the 0.144 um2 least area of
# Metal3 and Metal4 where a pad stands alone between two vias
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Box of a leaf's port, read from the rlabel lines of its .mag file,
# because findlabel needs a window, which batch Magic has not. The file's
# unit is 10 nm times its magscale ratio.
proc portbox {cell name} {
    set file [open [file join $::layoutdir $cell.mag]]
    set text [read $file]
    close $file
    set unit 0.01
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        }
        if {[lindex $line 0] eq "rlabel" && [lindex $line end] eq $name} {
            return [lmap value [lrange $line 2 5] {expr {$value * $unit}}]
        }
    }
    error "no port $name in $cell.mag"
}

proc portcentre {cell name} {
    lassign [portbox $cell $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Place a leaf with its origin at x y, upright or flipped about the
# horizontal axis (the flipped one then reaches down from y)
proc leaf {cell x y {flip 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
}

# Port centre of a placed leaf in core coordinates
proc at {cell name x y {flip 0}} {
    lassign $::port($cell,$name) px py
    if {$flip} {
        return [list [expr {$x + $px}] [expr {$y - $py}]]
    }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# ----------------------------------------------------------------------
# Leaf ports
# ----------------------------------------------------------------------

foreach {cell names} {
    add_sub   {vdd vss vcg nsink ap an bp bn outp outn foot}
    squarer   {vss inp inn out}
    out_stage {vdd vss nbias psq ncent sq1 sq2 tin fb out pd foot}
} {
    foreach name $names {
        set port($cell,$name) [portcentre $cell $name]
    }
}
load add_sub
select top cell
lassign [box values] ax1 ay1 addwidth addheight
load squarer
select top cell
lassign [box values] sx1 sy1 sqwidth sqheight

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# The sum cell sits at the origin and the difference cell above it,
# flipped, so that their vdd rails meet in the middle.
load spequad_core -force
snap internal

set gap   2.0
set sumy  0.0
set diffy [expr {2 * $addheight + $gap}]

# squarers just right of their cells, inputs a little above the outputs
set sqx   [expr {$addwidth + 2.0}]
set sq1y  [expr {[lindex $port(add_sub,outp) 1] - 1.75}]
set sq2y  [expr {$diffy - [lindex $port(add_sub,outp) 1] + 1.75}]

leaf add_sub 0 $sumy
leaf add_sub 0 $diffy 1
leaf squarer $sqx $sq1y
leaf squarer $sqx $sq2y 1

# ----------------------------------------------------------------------
# Supply rails
# ----------------------------------------------------------------------

# the two vdd rails and the gap between them as one bar
set vddy [lindex $port(add_sub,vdd) 1]
rect m2 0 [expr {$vddy - 0.4}] $addwidth [expr {$diffy - $vddy + 0.4}]

# vss rails of the two cells and both squarers, joined on Metal3
set vssy   [lindex $port(add_sub,vss) 1]
set vssy2  [expr {$diffy - $vssy}]
set sqvss1 [expr {$sq1y + [lindex $port(squarer,vss) 1]}]
set sqvss2 [expr {$sq2y - [lindex $port(squarer,vss) 1]}]
set vssx   [expr {$sqx + 1.0}]
hline m2 $vssy  $addwidth [expr {$vssx + 0.5}] 0.35
hline m2 $vssy2 $addwidth [expr {$vssx + 0.5}] 0.35
foreach x [list 1.0 [expr {$addwidth - 1.0}] $vssx] {
    vline m3 $x [expr {$vssy - 0.35}] [expr {$vssy2 + 0.35}] 0.5
    foreach y [list $vssy $vssy2] {
        via2 [expr {$x - 0.25}] $y
        via2 [expr {$x + 0.25}] $y
    }
}
foreach y [list $sqvss1 $sqvss2] {
    via2 [expr {$vssx - 0.25}] $y
    via2 [expr {$vssx + 0.25}] $y
}

# ----------------------------------------------------------------------
# Summing nodes into the squarers
# ----------------------------------------------------------------------

# outp and outn each step up (sum) or down (difference) to the squarer
# inputs; outn steps first so the two paths never cross.
foreach y0 [list $sumy $diffy] sy [list $sq1y $sq2y] flip {0 1} {
    lassign [at add_sub outp 0 $y0 $flip] px outp
    lassign [at add_sub outn 0 $y0 $flip] nx outn
    lassign [at squarer inp $sqx $sy $flip] ix inp
    lassign [at squarer inn $sqx $sy $flip] ix inn
    set near [expr {$addwidth + 0.5}]
    set far  [expr {$addwidth + 1.2}]
    hline m2 $outn [expr {$addwidth - 0.5}] $near
    vline m2 $near [expr {min($outn, $inn) - 0.15}] [expr {max($outn, $inn) + 0.15}] 0.15
    hline m2 $inn $near [expr {$sqx + 0.5}]
    hline m2 $outp [expr {$addwidth - 0.5}] $far
    vline m2 $far [expr {min($outp, $inp) - 0.15}] [expr {max($outp, $inp) + 0.15}] 0.15
    hline m2 $inp $far [expr {$sqx + 0.5}]
}

# ----------------------------------------------------------------------
# Common-gate and sink bias lines
# ----------------------------------------------------------------------

# Each line leaves the sum cell at its bottom edge and the difference
# cell at its top edge, and runs on Metal3 over both.
foreach name {vcg nsink} {
    set x [lindex $port(add_sub,$name) 0]
    vline m2 $x -2.0 0.3 0.2
    vline m2 $x [expr {$diffy - 0.3}] [expr {$diffy + 2.0}] 0.2
    vline m3 $x -1.5 [expr {$diffy + 1.5}] 0.15
    via2 $x -1.5
    via2 $x [expr {$diffy + 1.5}]
    pin $name [expr {$x - 0.2}] -2.0 [expr {$x + 0.2}] -1.7
}

# ----------------------------------------------------------------------
# Input and supply pins
# ----------------------------------------------------------------------

# The pins of each input sit on the cell's own input pads. The difference
# cell takes y crossed, so its bp pad is ynb and its bn pad ypb.
foreach {leafport sumnet diffnet} {ap xpa xpb an xna xnb bp ypa ynb bn yna ypb} {
    foreach y0 [list $sumy $diffy] flip {0 1} net [list $sumnet $diffnet] {
        lassign [at add_sub $leafport 0 $y0 $flip] x y
        rect m2 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
        pin $net 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
    }
}
pin vdd 0 [expr {$vddy - 0.4}] $addwidth [expr {$diffy - $vddy + 0.4}]
pin vss 0.5 [expr {$vssy - 0.35}] 1.5 [expr {$vssy + 0.35}] m3

# ----------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------

# to the right of the squarers, with sq1 level with squarer 1's output
lassign [at squarer out $sqx $sq1y] out1x out1y
lassign [at squarer out $sqx $sq2y 1] out2x out2y
set sqright [expr {$sqx + $sqwidth}]
set outx    [expr {$sqright + 5.0}]
set outy    [expr {$out1y - [lindex $port(out_stage,sq1) 1]}]
leaf out_stage $outx $outy
proc outpin {name} {at out_stage $name $::outx $::outy}

# sq1 straight across, sq2 down on Metal3 at the left of the gap
set pinend [expr {$outx + 0.5}]
hline m2 $out1y [expr {$sqright - 0.5}] $pinend
set jog [expr {$sqright + 0.8}]
lassign [outpin sq2] x sq2y
hline m2 $out2y [expr {$sqright - 0.5}] [expr {$jog + 0.15}]
vline m3 $jog $sq2y $out2y 0.15
via2 $jog $out2y
via2 $jog $sq2y
hline m2 $sq2y [expr {$jog - 0.15}] $pinend

# Bias lines and pd rise on Metal3 in the gap from pins at the bottom
# edge and turn into the output stage on Metal2.
foreach name {psq ncent nbias pd} x [list [expr {$jog + 0.8}] [expr {$jog + 1.6}] \
        [expr {$jog + 2.4}] [expr {$jog + 3.2}]] {
    lassign [outpin $name] px py
    vline m3 $x -2.0 [expr {$py + 0.15}] 0.15
    via2 $x $py
    hline m2 $py [expr {$x - 0.15}] $pinend
    pin $name [expr {$x - 0.15}] -2.0 [expr {$x + 0.15}] -1.7 m3
}

# vss from the Metal3 strap beside squarer 1, on Metal4 below it. It
# carries the return of the foot switch too, so it is wide and lands on
# fields of cuts at both ends.
lassign [outpin vss] x outvss
set vssrun [expr {$outy + 0.4}]
hline m4 $vssrun [expr {$vssx - 0.5}] [expr {$outx + 3.0}] 0.8
viafield via3 [expr {$vssx - 0.4}] [expr {$vssrun - 0.7}] [expr {$vssx + 0.4}] [expr {$vssrun + 0.7}]
viafield via2 [expr {$outx + 0.6}] [expr {$outy + 0.08}] [expr {$outx + 2.9}] [expr {$outy + 0.72}]
viafield via3 [expr {$outx + 0.6}] [expr {$outy + 0.08}] [expr {$outx + 2.9}] [expr {$outy + 0.72}]

# vdd from the bar between the cells, on Metal4 over the difference cell
lassign [outpin vdd] x outvdd
set vddx   [expr {$addwidth - 8.0}]
set vddmid [expr {$diffy / 2}]
vline m4 $vddx [expr {$vddmid - 0.65}] [expr {$outvdd + 0.4}] 0.5
hline m4 $outvdd [expr {$vddx - 0.5}] [expr {$outx + 3.0}] 0.4
rect m3 [expr {$vddx - 0.5}] [expr {$vddmid - 0.65}] [expr {$vddx + 0.5}] [expr {$vddmid + 0.65}]
foreach y [list [expr {$vddmid - 0.45}] $vddmid [expr {$vddmid + 0.45}]] {
    via2 $vddx $y
    via3 $vddx $y
}
foreach x [list [expr {$outx + 1.0}] [expr {$outx + 2.5}]] {
    via2 $x $outvdd
    via3 $x $outvdd
}

# ----------------------------------------------------------------------
# Foot
# ----------------------------------------------------------------------

# The foot switch in the output stage feeds both add_sub cells on one
# Metal5 trunk. The trunk ends on the axis between the cells, over their
# necks and the Metal3 that joins them, so each cell sees the same
# resistance to the switch.
lassign [portbox add_sub foot] neckleft y neckright
lassign [portbox out_stage foot] x1 y1 x2 y2
set switchleft  [expr {$outx + $x1}]
set switchright [expr {$outx + $x2}]
set switchlow   [expr {$outy + $y1}]
set axis        [expr {$diffy / 2}]
set trunkhalf   4.35
rect m3 $neckleft $addheight $neckright [expr {$diffy - $addheight}]
foreach cut {via3 via4} {
    viafield $cut [expr {$neckleft + 0.1}] [expr {$axis - $trunkhalf + 0.1}] \
        [expr {$neckright - 0.1}] [expr {$axis + $trunkhalf - 0.1}]
}
rect m5 $neckleft [expr {$axis - $trunkhalf}] $switchright [expr {$axis + $trunkhalf}]
rect m5 $switchleft $switchlow $switchright [expr {$axis + $trunkhalf}]

# output-stage pins at the right edge of the core
foreach name {out fb tin} {
    lassign [outpin $name] x y
    set right [expr {$outx + [lindex $port(out_stage,$name) 0] + 0.25}]
    rect m2 [expr {$right - 0.5}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    pin $name [expr {$right - 0.5}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

write_cell spequad_core
quit -noprompt
