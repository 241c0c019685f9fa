# ======================================================================
# add_sub.tcl  Layout of the current adder-subtractor
# ======================================================================

source [file join [file dirname [info script]] common.tcl]

proc tap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.23}] $x2 [expr {$y + 0.23}]
    rect psc [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
}

# With pads on one side only, the diffusion sits 0.095 um off the origin.
proc nmos {name x low high} {
    set offset [expr {[string match *top $name] ? 0.095 : -0.095}]
    place $name $x [expr {($low + $high) / 2 + $offset}]
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

set width  253.92

# Sink rows, pads on the outer side of each row. The poly dummies at the
# row ends lie 0.08 um off the diffusion (Gat.d asks 0.07 um).
set sinkx      119.81
set sinkpitch  15.38
set sinklength 15.0
set row2       {1.5 21.5}
set row1       {23.0 43.0}
proc sinkterm {i} {expr {$::sinkx + ($i - 6.5) * $::sinkpitch}}
proc sinkgate {i} {expr {$::sinkx + ($i - 6) * $::sinkpitch}}
set sinkleft   [expr {[sinkterm 0] - 0.23 - $sinklength}]
set sinkright  [expr {[sinkterm 13] + 0.23 + $sinklength}]
set pad2       [expr {[lindex $row2 0] - 0.22}]
set pad1       [expr {[lindex $row1 1] + 0.22}]

# taps, their joint at the left edge, and rails
set tiejoint  3.9
set tapbottom 0.53
set tapmiddle 22.25
set taptop    43.93
set vssrail   22.25
set vddrail   44.9

# drain tracks over the rows and their joints at the left edge
set track1 [dict create ap 39.0 bp 39.8 an 40.6 bn 41.4]
set track2 [dict create ap 11.0 bp 11.8 an 12.6 bn 13.4]
set margin [dict create ap 0.8  bp 1.6  an 2.4  bn 3.2]

# vss shields between the drain tracks and the foot bars, and their ends
set shields {10.2 221.1 14.2 221.1 38.2 219.82}

# Foot bars on Metal2 across the rows, clear of the drain tracks and the
# vss rail, under one Metal3 plate. The plate joins the row 2 bars right
# of the drain tracks and leaves through a neck at the top edge.
set footleft  4.2
set footright 219.82
set footbars  {1.8 9.5 14.9 21.5 23.3 37.15}
set neck      {200.12 219.82}

# channel between the sinks and the loads
set nsinkline 235.72
set vcgline   236.42

# Each load is four segments in series. A segment is 34.55 um rather
# than a quarter of 139 um because every segment adds two contact
# resistances of 35 ohm, and the shorter body brings the series total
# back to the 36 kohm of one 139 um resistor.
set reslength 34.55
set respitch  1.48
set resleft   238.12
set rescentre 18.505
proc resx {k} {expr {$::resleft + $k * $::respitch}}
set headtop    [expr {$rescentre + $reslength / 2 + 0.28}]
set headbottom [expr {$rescentre - $reslength / 2 - 0.28}]

# common-gate row above the loads
set cgrow      {38.0 43.0}
set groups     {240.39 243.40 246.41 249.42}
set dummyleft  237.82
set dummyright 252.00
set cgpad      [expr {[lindex $cgrow 1] + 0.22}]
set cgdummypad [expr {[lindex $cgrow 0] - 0.22}]
set outptrack  36.75
set outntrack  37.7
set vddline    253.22

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

set mos {conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0}
device add_sub_sink_top    sg13_lv_nmos [concat $mos {w 20 l 15 nf 13 topc 1 botc 0}]
device add_sub_sink_bottom sg13_lv_nmos [concat $mos {w 20 l 15 nf 13 topc 0 botc 1}]
device add_sub_cg_top      sg13_lv_nmos [concat $mos {w 5 l 0.5 nf 2 topc 1 botc 0}]
device add_sub_cg_bottom   sg13_lv_nmos [concat $mos {w 5 l 0.5 nf 1 topc 0 botc 1}]
device add_sub_loads       rppd [list w 1 l $reslength nx 10 guard 0 bar 0 vias 0 doports 0]

load add_sub -force
snap internal

# ----------------------------------------------------------------------
# Sinks
# ----------------------------------------------------------------------

# Thirteen fingers a row in pairs about a shared drain, and one finger
# of MSBP or MSBN alone at the right end. Row 1 holds AP BN BP AN BN AP
# BP, and row 2 the mirror image with P and N exchanged, AN BP BN AP BP
# AN BN. The sinks of outp and those of outn then lie on one vertical
# axis, 1.7 um apart across the rows. With odd finger counts no order
# puts every centroid at the centre, so AP and BP sit 2.6 um and 2.2 um
# off the axis on opposite sides, and AN and BN likewise.
nmos add_sub_sink_top    $sinkx {*}$row1
nmos add_sub_sink_bottom $sinkx {*}$row2
set drains1 [dict create ap {1 11} bp {5 13} an {7} bn {3 9}]
set drains2 [dict create ap {7} bp {3 9} an {1 11} bn {5 13}]
set sources {0 2 4 6 8 10 12}

tap $sinkleft $sinkright $tapbottom
tap $sinkleft $sinkright $tapmiddle
tap $sinkleft 252.72     $taptop

# The sources are on foot, so a Metal1 line at the left edge ties the
# outer taps to the middle one under the vss rail.
vline m1 $tiejoint $tapbottom $taptop
foreach y [list $tapbottom $tapmiddle $taptop] {
    hline m1 $y $tiejoint [expr {$sinkleft + 0.1}] 0.13
}

# Each row ends on a drain at its right, where a dummy finger would be a
# real device, so the dummies at both ends are poly over field. Their
# contacts lie in the pad row and tie to the outer taps.
foreach x [list [expr {$sinkleft + $sinklength / 2}] [expr {$sinkright - $sinklength / 2}]] {
    foreach {low high pad tapy} [list {*}$row2 $pad2 $tapbottom {*}$row1 $pad1 $taptop] {
        rect poly [expr {$x - $sinklength / 2}] [expr {min($low - 0.18, $pad - 0.15)}] \
            [expr {$x + $sinklength / 2}] [expr {max($high + 0.18, $pad + 0.15)}]
        rect pc [expr {$x - 0.08}] [expr {$pad - 0.08}] [expr {$x + 0.08}] [expr {$pad + 0.08}]
        vline m1 $x [expr {min($pad, $tapy) - 0.13}] [expr {max($pad, $tapy) + 0.13}]
    }
}

# nsink: M2 straps over the pads, joined in the channel
foreach pad [list $pad2 $pad1] {
    for {set i 0} {$i <= 12} {incr i} {
        via [sinkgate $i] $pad
    }
    hline m2 $pad [expr {[sinkgate 0] - 0.15}] [expr {$nsinkline + 0.15}]
    via $nsinkline $pad
}
vline m1 $nsinkline [expr {$pad2 - 0.15}] [expr {$pad1 + 0.15}] 0.15
rect m2 [expr {$nsinkline - 0.2}] 0 [expr {$nsinkline + 0.2}] $pad2

# vss rail over the middle tap
hline m2 $vssrail 0 $width 0.35
for {set x 5.0} {$x < $sinkright - 0.3} {set x [expr {$x + 1.0}]} {
    rect via1 [expr {$x - 0.1}] [expr {$vssrail - 0.1}] [expr {$x + 0.1}] [expr {$vssrail + 0.1}]
}

# ----------------------------------------------------------------------
# Foot
# ----------------------------------------------------------------------

# sources of both rows to the bars, and the bars to the plate beside
# each of them
foreach {low high} $footbars {
    rect m2 $footleft $low $footright $high
    foreach i $sources {
        set x [sinkterm $i]
        viafield via1 [expr {$x - 0.1}] [expr {$low + 0.1}] [expr {$x + 0.1}] [expr {$high - 0.1}]
        viafield via2 [expr {max($x - 0.45, $footleft + 0.1)}] [expr {$low + 0.1}] \
            [expr {min($x + 0.45, $footright - 0.1)}] [expr {$high - 0.1}]
    }
}
lassign $footbars low2 high2 low3 high3 low1 high1
rect m3 $footleft $low2 $footright $high2
rect m3 $footleft $low3 $footright $high1
rect m3 [lindex $neck 0] $high2 $footright $low3
rect m3 [lindex $neck 0] $high1 [lindex $neck 1] [expr {$vddrail + 0.4}]

# ----------------------------------------------------------------------
# Sink drains
# ----------------------------------------------------------------------

# The row 1 tracks run on to the common-gate row and end at the left
# edge as pins. The row 2 tracks join them there. All row 2 tracks run
# to the last drain, so that the four see the same wiring.
foreach net {ap bp an bn} {
    set y1 [dict get $track1 $net]
    set y2 [dict get $track2 $net]
    set xm [dict get $margin $net]
    foreach i [dict get $drains1 $net] {
        via [sinkterm $i] $y1
    }
    foreach i [dict get $drains2 $net] {
        via [sinkterm $i] $y2
    }
    via $xm $y1
    via $xm $y2
    hline m2 $y2 [expr {$xm - 0.15}] [expr {[sinkterm 13] + 0.15}]
    vline m1 $xm $y2 $y1 0.15
}

# Shields on vss keep the outer tracks from coupling to foot more than
# the inner ones. They join the tie line at the left edge.
foreach {y right} $shields {
    hline m2 $y [expr {$tiejoint - 0.15}] $right
    via $tiejoint $y
}

# ----------------------------------------------------------------------
# Common-gate row
# ----------------------------------------------------------------------

# Groups of two fingers about a shared drain, in the order BP AP, AN BN,
# BN AN, AP BP, so that the four devices share one centroid.
foreach x $groups {
    nmos add_sub_cg_top $x {*}$cgrow
}
set sources   {{bp ap} {an bn} {bn an} {ap bp}}
set drainsout {outp outn outn outp}

# sources to the drain tracks of row 1
set reach [dict create]
foreach x $groups pair $sources {
    foreach net $pair side {-0.88 0.88} {
        set xs [expr {$x + $side}]
        via $xs [dict get $track1 $net]
        if {![dict exists $reach $net] || [dict get $reach $net] < $xs} {
            dict set reach $net $xs
        }
    }
}
foreach net {ap bp an bn} {
    hline m2 [dict get $track1 $net] 0 [expr {[dict get $reach $net] + 0.15}]
}

# drains down to the output tracks
foreach x $groups net $drainsout {
    set y [expr {$net == "outp" ? $outptrack : $outntrack}]
    vline m1 $x [expr {$y - 0.15}] [expr {[lindex $cgrow 0] + 0.07}]
    via $x $y
}

# vcg: strap over the top pads, then down the channel to the bottom edge
rect m1 [expr {$vcgline - 0.15}] [expr {$cgpad - 0.08}] \
    [expr {[lindex $groups 3] + 0.67}] [expr {$cgpad + 0.08}]
vline m1 $vcgline 0.15 [expr {$cgpad + 0.08}] 0.15
via $vcgline 0.3
rect m2 [expr {$vcgline - 0.2}] 0 [expr {$vcgline + 0.2}] 0.6

# end dummies, pads below, tied to the dummy loads
foreach x [list $dummyleft $dummyright] {
    nmos add_sub_cg_bottom $x {*}$cgrow
    rect m1 [expr {$x - 0.57}] [expr {$cgdummypad - 0.08}] \
        [expr {$x + 0.57}] [expr {$cgdummypad + 0.08}]
    foreach side {-0.44 0.44} {
        vline m1 [expr {$x + $side}] [expr {$cgdummypad - 0.08}] [expr {[lindex $cgrow 0] + 0.07}]
    }
}

# ----------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------

# Ten segments with a dummy at each end. RLP is segments 1 4 5 8 and
# RLN segments 2 3 6 7, so the two loads share one centroid.
place add_sub_loads [resx 4.5] $rescentre

proc bridge {k1 k2 y} {
    rect m1 [expr {[resx $k1] + 0.48}] [expr {$y - 0.08}] [expr {[resx $k2] - 0.48}] [expr {$y + 0.08}]
}
proc jumper {k1 k2 y} {
    via [resx $k1] $y
    via [resx $k2] $y
    hline m2 $y [expr {[resx $k1] - 0.15}] [expr {[resx $k2] + 0.15}]
}

# series joints
jumper 1 4 $headbottom
jumper 5 8 $headbottom
bridge 2 3 $headbottom
bridge 6 7 $headbottom
bridge 4 5 $headtop
jumper 3 6 $headtop

# vdd: segments 7 and 8, over the right dummy and up to the rail
bridge 7 8 $headtop
via [resx 8] $headtop
hline m2 $headtop [expr {[resx 8] - 0.15}] [expr {$vddline + 0.15}]
via $vddline $headtop
vline m1 $vddline $headtop [expr {$vddrail + 0.15}] 0.15
via $vddline $vddrail
hline m2 $vddrail 0 $width 0.4

# outputs: segment 1 to outp, segment 2 to outn
via [resx 1] $headtop
rect m2 [expr {[resx 1] - 0.15}] $headtop [expr {[resx 1] + 0.15}] $outptrack
vline m1 [resx 2] $headtop $outntrack
via [resx 2] $outntrack
hline m2 $outptrack [expr {[resx 1] - 0.15}] $width
hline m2 $outntrack [expr {[resx 2] - 0.15}] $width

# dummy loads shorted by a line beside them, tied to the vss rail
foreach x [list [expr {$dummyleft - 0.44}] [expr {$dummyright + 0.44}]] \
        head [list [expr {[resx 0] + 0.4}] [expr {[resx 9] - 0.4}]] {
    vline m1 $x [expr {$headbottom - 0.08}] [expr {[lindex $cgrow 0] + 0.07}]
    foreach y [list $headbottom $headtop] {
        rect m1 [expr {min($x, $head)}] [expr {$y - 0.08}] [expr {max($x, $head)}] [expr {$y + 0.08}]
    }
    via $x $vssrail
}

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

pin vdd   0 [expr {$vddrail - 0.4}] $width [expr {$vddrail + 0.4}]
pin vss   0 [expr {$vssrail - 0.35}] $width [expr {$vssrail + 0.35}]
pin vcg   [expr {$vcgline - 0.2}] 0 [expr {$vcgline + 0.2}] 0.3
pin nsink [expr {$nsinkline - 0.2}] 0 [expr {$nsinkline + 0.2}] 0.3
foreach net {ap an bp bn} {
    set y [dict get $track1 $net]
    pin $net 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}
foreach net {outp outn} y [list $outptrack $outntrack] {
    pin $net [expr {$width - 0.5}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}
pin foot [lindex $neck 0] [expr {$vddrail - 0.4}] [lindex $neck 1] [expr {$vddrail + 0.4}] m3

write_cell add_sub
quit -noprompt
