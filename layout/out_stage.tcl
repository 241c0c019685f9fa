# ======================================================================
# out_stage.tcl  Layout of the output stage
# ======================================================================

source [file join [file dirname [info script]] common.tcl]

# via2 to via4, from Metal2 up to Metal5
proc stack {x y} {
    foreach cut {via2 via3 via4} metal {m3 m4 m5} {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# via2 on 0.4 um pads, for the least area of Metal3
proc via2 {x y} {
    foreach metal {m2 m3} {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via3 on 0.4 um pads, from Metal3 up to Metal4
proc via3 {x y} {
    foreach metal {m3 m4} {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# substrate tie (psd) or well tie (nsd)
proc tap {type x1 x2 y} {
    set contact [expr {$type == "psd" ? "psc" : "nsc"}]
    rect $type $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
}

# Fingers of length l sit at a pitch of l + 0.38 um. A device is placed
# by its first terminal and the bottom of its diffusion, which lies
# 0.095 um further from the origin on the side without pads.
proc pitch {l} {expr {$l + 0.38}}
proc mos {name first bottom w l nf {pads top}} {
    set offset [expr {$pads == "top" ? 0.095 : -0.095}]
    place $name [expr {$first + $nf * [pitch $l] / 2}] [expr {$bottom + $w / 2.0 + $offset}]
}

# Terminal strips end 0.07 um inside the diffusion, and the pads lie
# from 0.14 to 0.30 um above it.
proc padrow {bottom w} {expr {$bottom + $w + 0.22}}
proc strap {bottom w x1 x2} {
    rect m1 $x1 [expr {$bottom + $w + 0.14}] $x2 [expr {$bottom + $w + 0.30}]
}
proc padvia {x bottom w} {
    rect m1 [expr {$x - 0.15}] [expr {$bottom + $w + 0.14}] [expr {$x + 0.15}] [expr {$bottom + $w + 0.45}]
    via $x [expr {$bottom + $w + 0.30}]
}
proc down {x bottom tapy} {
    vline m1 $x [expr {$tapy - 0.13}] [expr {$bottom + 0.07}]
}
proc up {x bottom w} {
    vline m1 $x [expr {$bottom + $w - 0.07}] [expr {$bottom + $w + 0.30}]
}

# Dummy gate over field at a row end, tied to the well tap below. The
# end terminal can be a drain, so the dummy has no diffusion.
proc dummy {x1 x2 bottom w} {
    set centre [expr {($x1 + $x2) / 2}]
    rect poly $x1 [expr {$bottom - 0.62}] $x2 [expr {$bottom + $w + 0.37}]
    rect pc [expr {$centre - 0.08}] [expr {$bottom - 0.55}] [expr {$centre + 0.08}] [expr {$bottom - 0.39}]
    vline m1 $centre [expr {$bottom - 1.03}] [expr {$bottom - 0.34}]
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

set width  97.8
set height 44.2

# left column rows, a well tap 0.9 um below each
set rows [dict create mz 3.7 qa 9.5 qb 15.3 mirror 21.1 load1 26.9 load2 32.7 load3 38.5]
set tapleft   3.0
set tapright  60.3
set vddspine  61.5
set outjoint  62.3

# joints at the left edge
set sq2line  0.6
set sq1line  1.4
set gateline 2.2

# bias lines above the vss rail
set nbiasrow 1.35
set ncentrow 1.95

# squarer DC sources
set sourcelength 6.0
set sourcefirst  9.23
proc sourceterm {i} {expr {$::sourcefirst + $i * [pitch $::sourcelength]}}
set sourcenets [dict create \
    mz {vdd sq1 vdd sq1 vdd sq1 vdd sq1} \
    qa {vdd sq1 vdd sq2 vdd sq1 vdd sq2} \
    qb {vdd sq2 vdd sq1 vdd sq2 vdd sq1}]

# mirror, terminals 0 and 26 belong to the end dummies
set mirrorfirst 3.3
proc mirrorterm {i} {expr {$::mirrorfirst + $i * [pitch 1.0]}}
set mirrordrains {sq1 sq2 sq2 sq1 sq1 sq2 sq2 sq1 sq1 sq2 sq2 sq1}
set mc2extra     0.065
set mrdfirst 48.4
set rdrow    22.94

# power-down switches, MSW turned on its side right of the mirror
set barlow    20.0
set barhigh   20.9
set mswleft   39.75
set mswwidth  5.0
set mswrfirst 47.1
set pdjoint   46.5
set pdrow     20.2
set mhtfirst  68.6

# power-down strip under the vss rail: NMOS hanging from the rail, the
# inverter PMOS in a well of their own, and the pdb bus
set striptop  -0.6
set ptop      -3.0
set welltap   -5.6
set pdbrow    -6.6
set pdinrow   -2.05
set pdbjog    -2.3
set invfirst  {1.8 3.6}
set pdrriser  4.11
set vddriser  5.2
set msffirst  7.0
set footplate {7.3 -3.55 16.0 -0.95}

# load rows: bottom, first terminal, fingers, gate joint
set upperloads {30.3 36.1}
set loadgate   88.9
set loadvdd    63.6
set loads {}
foreach row {load1 load2 load3} {
    lappend loads [dict get $rows $row] 3.3 20 $gateline
}
foreach bottom $upperloads {
    lappend loads $bottom 64.5 10 $loadgate
}
set ploadrow [padrow [dict get $rows load2] 4]
set outrow   41.8

# MLOAD bias: MPL turned on its side and MHPL right of the load2 row, MNL
# under the upper load rows with a tie of its own
set mplcentre  {54.5 34.6}
set mhplfirst  58.1
set mhplbottom 35.6
set mnlfirst   81.81
set mnlbottom  24.2
set mnltap     23.3
set mnlrow     25.2

# right part, bottom up
set mrsfirst    65.0
set mcgfirst    72.08
set mtiafirst   78.5
set mcentfirst  64.55
set mrcfirst    66.0
set nmosbottom  1.3
set mcgbottom   2.2
set mcgtap      1.34
set mcentbottom {8.2 16.1}
set mrcbottom   23.74
set nbiasjoint  63.6
set ncentjoint  62.8
set pcasline    70.5
set pcasrow     25.0
set tinline     76.93
set vssline     89.9
set outline     97.3
set tinrow      6.6
set mtiarow     3.3
set mcgrow      3.0
set mhtbottom   2.75
set cf          {86.4 3.3}
set cfout       89.0
set fbstack     84.8
set rfbrow      1.6
set fbrow       -3.0
set msrfleft    90.8
set fbvia       97.45

# MST hangs from the vss rail under MTIA, centred on it. The rail tie
# stops short of both, so that the ts plate can run straight down
# between them on Metal1.
set mstfirst   [expr {$mtiafirst + 4 * [pitch 0.18] - 3 * [pitch 0.13]}]
set mstbottom  -6.38
set tsplate    {78.37 -0.2 83.11 1.12}
set railgap    {77.9 83.6}

# Six segments of 36.77 um rather than six of 37 um, because each
# segment adds two contact heads of 70 ohm and the shorter body keeps
# the series total at the value of one 222 um resistor.
set reslength 36.77
set rescentre {93.85 20.095}
proc resx {k} {expr {[lindex $::rescentre 0] + ($k - 2.5) * 0.98}}
set headbottom [expr {[lindex $rescentre 1] - $reslength / 2 - 0.28}]
set headtop    [expr {[lindex $rescentre 1] + $reslength / 2 + 0.28}]

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

set mos {conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0}
device out_stage_source sg13_lv_pmos [concat $mos {w 4 l 6 nf 7 topc 1 botc 0}]
device out_stage_mirror sg13_lv_pmos [concat $mos {w 4 l 1 nf 24 topc 1 botc 0}]
device out_stage_end    sg13_lv_pmos [concat $mos {w 4 l 1 nf 1 topc 0 botc 1}]
device out_stage_load20 sg13_lv_pmos [concat $mos {w 4 l 2 nf 20 topc 1 botc 0}]
device out_stage_load10 sg13_lv_pmos [concat $mos {w 4 l 2 nf 10 topc 1 botc 0}]
device out_stage_mrd    sg13_lv_pmos [concat $mos {w 3 l 1 nf 2 topc 1 botc 0}]
device out_stage_mcg    sg13_lv_pmos [concat $mos {w 4 l 0.5 nf 4 topc 1 botc 0}]
device out_stage_mrc    sg13_lv_pmos [concat $mos {w 3 l 0.5 nf 1 topc 1 botc 0}]
device out_stage_mrs    sg13_lv_nmos [concat $mos {w 2 l 2 nf 1 topc 1 botc 0}]
device out_stage_mtia   sg13_lv_nmos [concat $mos {w 4 l 0.18 nf 8 topc 1 botc 0}]
device out_stage_mcent  sg13_lv_nmos [concat $mos {w 6 l 12 nf 2 topc 1 botc 0}]
device out_stage_msw    sg13_lv_pmos [concat $mos {w 5 l 0.13 nf 4 topc 1 botc 0}]
device out_stage_mswr   sg13_lv_pmos [concat $mos {w 1.5 l 0.13 nf 1 topc 1 botc 0}]
device out_stage_mht    sg13_lv_nmos [concat $mos {w 0.5 l 0.13 nf 1 topc 1 botc 0}]
device out_stage_mino   sg13_lv_nmos [concat $mos {w 0.5 l 0.13 nf 1 topc 0 botc 1}]
device out_stage_mipo   sg13_lv_pmos [concat $mos {w 0.3 l 0.13 nf 1 topc 1 botc 0}]
device out_stage_minr   sg13_lv_nmos [concat $mos {w 1 l 0.13 nf 1 topc 0 botc 1}]
device out_stage_mipr   sg13_lv_pmos [concat $mos {w 2 l 0.13 nf 1 topc 1 botc 0}]
device out_stage_msf    sg13_lv_nmos [concat $mos {w 3 l 0.13 nf 8 topc 0 botc 1}]
device out_stage_mst    sg13_lv_nmos [concat $mos {w 6 l 0.13 nf 6 topc 0 botc 1}]
device out_stage_msrf   sg13_lv_nmos [concat $mos {w 6 l 0.13 nf 2 topc 0 botc 1}]
device out_stage_mpl    sg13_lv_pmos [concat $mos {w 5 l 2 nf 1 topc 1 botc 0}]
device out_stage_mhpl   sg13_lv_pmos [concat $mos {w 1 l 0.13 nf 1 topc 0 botc 1}]
device out_stage_mnl    sg13_lv_nmos [concat $mos {w 2 l 2 nf 1 topc 1 botc 0}]
device out_stage_rf     rppd [list w 0.5 l $reslength nx 6 guard 0 bar 0 vias 0 doports 0]
device out_stage_cf     cap_cmim {w 2.58 l 2.58 doports 0}

load out_stage -force
snap internal

# ----------------------------------------------------------------------
# Wells, taps and rails
# ----------------------------------------------------------------------

rect nwell 2.6 2.3 60.6 42.85
rect nwell 64.0 28.9 88.8 40.7
# The strip under the mirror carries vsw in place of a tap. The taps of
# the rows either side tie its well.
dict for {row bottom} $rows {
    if {$row eq "mirror"} {
        continue
    }
    set y [expr {$bottom - 0.9}]
    tap nsd $tapleft $tapright $y
    hline m1 $y [expr {$tapright - 0.5}] [expr {$vddspine + 0.15}] 0.13
}
vline m1 $vddspine 2.67 [expr {$height - 0.25}] 0.15
vline m1 $loadvdd [expr {[lindex $upperloads 0] - 1.03}] [expr {$height - 0.25}] 0.15

# vdd rail, tied to both vdd lines
set y [expr {$height - 0.4}]
hline m2 $y 0 $width 0.4
rect m1 58.0 [expr {$y - 0.35}] [expr {$loadvdd + 1.2}] [expr {$y + 0.35}]
for {set x 58.4} {$x < $loadvdd + 1.1} {set x [expr {$x + 0.6}]} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vss rail over a substrate tie, the power-down strip below it
lassign $railgap gapleft gapright
tap psd 0.4 $gapleft 0.4
tap psd $gapright [expr {$width - 0.4}] 0.4
hline m2 0.4 0 $width 0.4
for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 1.0}]} {
    if {$x > $gapleft - 0.3 && $x < $gapright + 0.3} {
        continue
    }
    rect via1 [expr {$x - 0.1}] 0.3 [expr {$x + 0.1}] 0.5
}

# ----------------------------------------------------------------------
# Squarer DC sources
# ----------------------------------------------------------------------

# MQ1 and MQ2 share rows qa and qb, AABBAAB over BBAABBA. Both centroids
# fall at the middle of the rows, 0.83 um apart across them, because
# seven fingers cannot split evenly over two rows. MZ has row mz.
dict for {row nets} $sourcenets {
    set bottom [dict get $rows $row]
    mos out_stage_source $sourcefirst $bottom 4 $sourcelength 7
    dummy 3.0 [expr {[sourceterm 0] - 0.23}] $bottom 4
    dummy [expr {[sourceterm 7] + 0.23}] [expr {[sourceterm 7] + 6.23}] $bottom 4
    strap $bottom 4 [expr {$gateline - 0.15}] [expr {[sourceterm 7] - 0.21}]
    set tracks [expr {$row == "mz" ? {sq1 2.0} : {sq1 1.1 sq2 2.9}}]
    foreach net $nets i {0 1 2 3 4 5 6 7} {
        if {$net == "vdd"} {
            down [sourceterm $i] $bottom [expr {$bottom - 0.9}]
        } else {
            via [sourceterm $i] [expr {$bottom + [dict get $tracks $net]}]
        }
    }
    dict for {net offset} $tracks {
        set y [expr {$bottom + $offset}]
        set joint [expr {$net == "sq1" ? $sq1line : $sq2line}]
        hline m2 $y [expr {$joint - 0.15}] [expr {[sourceterm 7] + 0.15}]
        via $joint $y
    }
}
set sq1row [expr {[dict get $rows mz] + 2.0}]
set sq2row [expr {[dict get $rows qa] + 2.9}]
hline m2 $sq1row 0 $sq1line
hline m2 $sq2row 0 $sq2line

# psq joint and pin
vline m1 $gateline [expr {[padrow [dict get $rows mz] 4] - 0.15}] \
    [expr {[padrow [dict get $rows qb] 4] + 0.15}] 0.15
set psqrow [padrow [dict get $rows qa] 4]
via $gateline $psqrow
hline m2 $psqrow 0 $gateline

# ----------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------

# Twelve fingers each of MC2 (sq1) and MD2 (sq2), two about each drain,
# in the order ABBAABBAABBA between two dummy fingers
set bottom [dict get $rows mirror]
set tapy   [expr {$bottom - 0.9}]
mos out_stage_mirror [mirrorterm 1] $bottom 4 1.0 24
mos out_stage_end    [mirrorterm 0] $bottom 4 1.0 1 bottom
mos out_stage_end    [mirrorterm 25] $bottom 4 1.0 1 bottom
foreach i {0 25} {
    rect m1 [expr {[mirrorterm $i] - 0.13}] [expr {$tapy - 0.13}] \
        [expr {[mirrorterm [expr {$i + 1}]] + 0.13}] [expr {$bottom - 0.14}]
}
for {set i 0} {$i <= 26} {incr i} {
    if {$i % 2 == 1 || $i == 0 || $i == 26} {
        down [mirrorterm $i] $bottom $tapy
    }
}
foreach net $mirrordrains k {0 1 2 3 4 5 6 7 8 9 10 11} {
    set offset [expr {$net == "sq1" ? 1.1 : 2.9}]
    via [mirrorterm [expr {2 + 2 * $k}]] [expr {$bottom + $offset}]
}

# MC2 fingers are 65 nm wider than those of MD2, so the row is drawn at
# 4 um and each MC2 pair grows 65 nm at its lower edge, gate poly too.
# The added diffusion stops 0.07 um short of an MD2 or dummy gate beside
# it (Gat.d), which keeps every MD2 gate at 4 um.
foreach net $mirrordrains k {0 1 2 3 4 5 6 7 8 9 10 11} {
    if {$net ne "sq1"} {
        continue
    }
    set drain [expr {2 + 2 * $k}]
    foreach i [list [expr {$drain - 1}] $drain] {
        rect poly [expr {[mirrorterm $i] + 0.19}] [expr {$bottom - 0.18 - $mc2extra}] \
            [expr {[mirrorterm [expr {$i + 1}]] - 0.19}] [expr {$bottom - 0.18}]
    }
    rect pdiff [expr {[mirrorterm [expr {$drain - 1}]] - 0.12}] [expr {$bottom - $mc2extra}] \
        [expr {[mirrorterm [expr {$drain + 1}]] + 0.12}] $bottom
}
foreach offset {1.1 2.9} joint [list $sq1line $sq2line] {
    set y [expr {$bottom + $offset}]
    hline m2 $y [expr {$joint - 0.15}] [expr {[mirrorterm 24] + 0.15}]
    via $joint $y
}

# gates to sq2 by a stub down to the sq2 track
strap $bottom 4 [expr {[mirrorterm 1] + 0.21}] [expr {[mirrorterm 25] - 0.21}]
set stub [expr {[mirrorterm 12] + 0.69}]
padvia $stub $bottom 4
vline m2 $stub [expr {$bottom + 2.75}] [expr {$bottom + 4.45}] 0.15

# sq1 and sq2 joints
vline m1 $sq1line [expr {$sq1row - 0.15}] [expr {$bottom + 1.25}] 0.15
vline m1 $sq2line [expr {$sq2row - 0.15}] [expr {$bottom + 3.05}] 0.15

# MRD right of the switches, diode connected
mos out_stage_mrd $mrdfirst $bottom 3 1.0 2
set rd [expr {$mrdfirst + [pitch 1.0]}]
down $mrdfirst $bottom $tapy
down [expr {$rd + [pitch 1.0]}] $bottom $tapy
strap $bottom 3 [expr {$mrdfirst + 0.21}] [expr {$rd + [pitch 1.0] - 0.21}]
up $rd $bottom 3
via $rd $rdrow

# ----------------------------------------------------------------------
# Power-down switches
# ----------------------------------------------------------------------

# vsw bar under the mirror row
set barmiddle [expr {($barlow + $barhigh) / 2}]
set mswright  [expr {$mswleft + $mswwidth}]
rect m1 $tapleft $barlow [expr {$mswright - 0.07}] $barhigh
rect m2 $tapleft $barlow [expr {$mswleft + 2.45}] $barhigh
for {set x 3.5} {$x < $mswleft} {set x [expr {$x + 1.0}]} {
    via $x $barmiddle
}

# MSW terminals, bottom up
set mswcentre [expr {$bottom + 1.17}]
place out_stage_msw [expr {$mswleft + $mswwidth / 2 + 0.095}] $mswcentre 90
foreach name {vsw0 vdd1 vsw2 vdd3 vsw4} k {0 1 2 3 4} {
    set $name [expr {$bottom + 0.15 + 0.51 * $k}]
}

# Terminal 0 joins the bar through narrow stubs. Joined solidly it would
# be the edge of a wide line 0.25 um from terminal 1, only 0.03 um over
# the M1.e space.
for {set x [expr {$mswleft + 0.25}]} {$x < $mswright} {set x [expr {$x + 0.6}]} {
    rect m1 [expr {$x - 0.13}] $barhigh [expr {$x + 0.13}] $vsw0
}
foreach y [list $vsw0 $vsw2 $vsw4] {
    for {set i 0} {$i < 4} {incr i} {
        via [expr {$mswleft + 0.35 + 0.6 * $i}] $y
    }
}
rect m2 [expr {$mswleft + 0.05}] $barlow [expr {$mswleft + 2.45}] [expr {$vsw4 + 0.15}]

# vdd up to the load1 tap, and along it to the spine
set vddrow [expr {[dict get $rows load1] - 0.9}]
foreach y [list $vdd1 $vdd3] {
    for {set x [expr {$mswleft + 3.35}]} {$x < $mswright - 0.3} {set x [expr {$x + 0.6}]} {
        via $x $y
    }
}
rect m2 [expr {$mswleft + 3.2}] [expr {$bottom + 0.5}] [expr {$mswright - 0.1}] $vddrow
hline m2 $vddrow [expr {$mswleft + 3.2}] [expr {$vddspine + 0.15}] 0.5
for {set x [expr {$mswleft + 3.35}]} {$x < $vddspine - 0.5} {set x [expr {$x + 1.0}]} {
    via $x $vddrow
}
via $vddspine $vddrow

# MSWR source to the vdd plate, drain down to the vswr bar under MRD
set tapy     [expr {$bottom - 0.9}]
set swrdrain [expr {$mswrfirst + [pitch 0.13]}]
mos out_stage_mswr $mswrfirst $bottom 1.5 0.13 1
via $mswrfirst [expr {$bottom + 0.65}]
hline m2 [expr {$bottom + 0.65}] [expr {$mswright - 0.15}] [expr {$mswrfirst + 0.15}]
down $swrdrain $bottom $tapy
rect m1 [expr {$swrdrain - 0.13}] $barlow [expr {$mrdfirst + 2 * [pitch 1.0] + 0.13}] $barhigh

# pdr across the gate pads of MSW and MSWR, and up to Metal3
set padleft [expr {$mswright + 0.14}]
set pdgate  [padrow $bottom 1.5]
rect m1 $padleft [expr {$mswcentre - 0.895}] [expr {$padleft + 0.16}] [expr {$mswcentre + 0.895}]
strap $bottom 1.5 $padleft [expr {$mswrfirst + [pitch 0.13] / 2 + 0.13}]
via $pdjoint $pdgate
via2 $pdjoint $pdgate
vline m3 $pdjoint [expr {$pdrow - 0.15}] $pdgate 0.15

# MHT between MRS and MCG, drain to the tin track of MCG. Its source
# and drain pads stand 0.21 um apart, the least Metal2 space.
set htdrain [expr {$mhtfirst + [pitch 0.13]}]
set htgate  [expr {$mhtfirst + [pitch 0.13] / 2}]
set htjoint [expr {[padrow $mhtbottom 0.5] + 0.7}]
mos out_stage_mht $mhtfirst $mhtbottom 0.5 0.13 1
via $mhtfirst $mcgrow
vline m2 $mhtfirst 0.4 $mcgrow 0.15
via $htdrain $mcgrow
hline m2 $mcgrow [expr {$htdrain - 0.15}] [expr {$mcgfirst + [pitch 0.5]}]
vline m1 $htgate [expr {[padrow $mhtbottom 0.5] - 0.08}] [expr {$htjoint + 0.15}]
via $htgate $htjoint
via2 $htgate $htjoint

# pdr on Metal3 from the inverters to both joints
hline m3 $pdrow [expr {$pdrriser - 0.15}] [expr {$htgate + 0.15}]
vline m3 $htgate $htjoint $pdrow 0.15

# ----------------------------------------------------------------------
# Power-down control
# ----------------------------------------------------------------------

# Inverters pd to pdb and pdb to pdr, each NMOS over its PMOS with the
# input between their pads and the output on Metal2
rect nwell 1.2 [expr {$welltap - 0.5}] 5.8 -2.3
tap nsd 1.5 5.5 $welltap
foreach {nname pname nw pw} {out_stage_mino out_stage_mipo 0.5 0.3 out_stage_minr out_stage_mipr 1.0 2.0} \
        first $invfirst {
    set drain   [expr {$first + [pitch 0.13]}]
    set gate    [expr {$first + [pitch 0.13] / 2}]
    set nbottom [expr {$striptop - $nw}]
    set pbottom [expr {$ptop - $pw}]
    mos $nname $first $nbottom $nw 0.13 1 bottom
    mos $pname $first $pbottom $pw 0.13 1
    vline m1 $first [expr {$striptop - 0.07}] 0.4
    down $first $pbottom $welltap
    vline m1 $gate [expr {$ptop + 0.14}] [expr {$nbottom - 0.14}] 0.15
    set nvia [expr {$striptop - $nw / 2}]
    set pvia [expr {$ptop - 0.25}]
    via $drain $nvia
    via $drain $pvia
    vline m2 $drain [expr {$pvia - 0.15}] [expr {$nvia + 0.15}] 0.15
}

# pd from its pin to the first input on Metal1
set pdbline [expr {[lindex $invfirst 0] + [pitch 0.13]}]
set input1 [expr {[lindex $invfirst 0] + [pitch 0.13] / 2}]
set input2 [expr {[lindex $invfirst 1] + [pitch 0.13] / 2}]
hline m2 $pdinrow 0 1.05
via 0.9 $pdinrow
hline m1 $pdinrow 0.75 $input1

# pdb to the second input, and down to its bus
set jog [expr {[lindex $invfirst 1] - 0.5}]
hline m2 $pdbjog [expr {$pdbline - 0.15}] [expr {$jog + 0.15}]
via $jog $pdbjog
hline m1 $pdbjog [expr {$jog - 0.15}] $input2
vline m2 $pdbline [expr {$pdbrow - 0.15}] [expr {$ptop - 0.25}] 0.15

# pdr up to the switch joints on Metal3
set pdrlow [expr {$striptop - 0.5}]
via2 $pdrriser $pdrlow
vline m3 $pdrriser $pdrlow [expr {$pdrow + 0.15}] 0.15

# vdd for the well tap from the mz row tap, on Metal3
foreach y [list $welltap [expr {[dict get $rows mz] - 0.9}]] {
    via $vddriser $y
    via2 $vddriser $y
}
vline m3 $vddriser $welltap [expr {[dict get $rows mz] - 0.9}] 0.15

# ----------------------------------------------------------------------
# Foot switch
# ----------------------------------------------------------------------

# MSF carries the sinks of both add_sub cells, so its sources join the
# rail over their whole width and its drains rise to Metal5 through
# fields of cuts.
set msfbottom [expr {$striptop - 3.0}]
set msflast   [expr {$msffirst + 8 * [pitch 0.13]}]
mos out_stage_msf $msffirst $msfbottom 3 0.13 8 bottom
rect m1 [expr {$msffirst - 0.13}] -0.45 [expr {$msflast + 0.13}] 0.55
for {set i 0} {$i <= 8} {incr i} {
    set x [expr {$msffirst + $i * [pitch 0.13]}]
    if {$i % 2 == 0} {
        vline m1 $x [expr {$striptop - 0.07}] -0.45
    } else {
        viafield via1 [expr {$x - 0.1}] [expr {$msfbottom + 0.1}] [expr {$x + 0.1}] [expr {$striptop - 0.15}]
    }
}

# vss rail widened down over the source joint, with via2 and via3 up to
# a Metal4 strip that the core's vss run overlaps at the left edge
rect m2 [expr {$msffirst - 0.13}] -0.45 [expr {$msflast + 0.13}] 0
viafield via1 $msffirst -0.4 $msflast 0.5
viafield via2 $msffirst -0.4 $msflast 0.72
viafield via3 $msffirst -0.4 $msflast 0.72
rect m4 0 0 [expr {$msflast + 0.05}] 0.8

# foot plate
lassign $footplate x1 y1 x2 y2
rect m2 $x1 $y1 $x2 $y2
foreach cut {via2 via3 via4} {
    viafield $cut [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# gates to the pdb bus
set msfgate [expr {$msffirst + 3.5 * [pitch 0.13]}]
rect m1 [expr {$msffirst + 0.105}] [expr {$msfbottom - 0.30}] \
    [expr {$msflast - 0.105}] [expr {$msfbottom - 0.14}]
vline m1 $msfgate [expr {$pdbrow - 0.15}] [expr {$msfbottom - 0.14}] 0.15
via $msfgate $pdbrow

# ----------------------------------------------------------------------
# Feedback switch
# ----------------------------------------------------------------------

# MSRF is turned on its side so that fb, on the middle terminal that
# both fingers share, has the least junction and a short run on Metal1
# to its pin. The outer terminals (rfb) join on Metal2 beyond the left
# end, clear of the fb strip. Turned, the origin lies 0.095 um left of
# the diffusion centre, on the side of the gate pads.
set msrfright [expr {$msrfleft + 6.0}]
set rfbtop    [expr {$fbrow + [pitch 0.13]}]
set rfbbottom [expr {$fbrow - [pitch 0.13]}]
set msrfgate  [expr {$msrfleft - 0.22}]
set rfbbar    [expr {$msrfleft - 0.2}]
set rfbvia    [expr {$msrfleft + 0.25}]
place out_stage_msrf [expr {$msrfleft + 3.0 - 0.095}] $fbrow 90

# rfb down from the RF head on Metal3
foreach y [list $rfbtop $rfbbottom] {
    via $rfbvia $y
    hline m2 $y [expr {$rfbbar - 0.15}] [expr {$rfbvia + 0.15}]
}
vline m2 $rfbbar [expr {$rfbbottom - 0.15}] [expr {$rfbtop + 0.15}] 0.15
via2 $rfbbar $rfbtop
via2 $rfbbar $rfbrow
vline m3 $rfbbar $rfbtop $rfbrow 0.15

# fb out to its pin
hline m1 $fbrow [expr {$msrfright - 0.3}] [expr {$fbvia + 0.15}] 0.08
via $fbvia $fbrow
hline m2 $fbrow [expr {$fbvia - 0.15}] $width

# gates down to the pdb bus
vline m1 $msrfgate [expr {$pdbrow - 0.15}] [expr {$rfbtop - 0.1}] 0.08
via $msrfgate $pdbrow

# pdb bus
hline m2 $pdbrow [expr {$pdbline - 0.15}] [expr {$msrfgate + 0.15}]

# ----------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------

# 60 fingers in the left column and 20 above the sink
foreach {bottom first nf gate} $loads {
    set tapy [expr {$bottom - 0.9}]
    set last [expr {$first + $nf * [pitch 2.0]}]
    mos out_stage_load$nf $first $bottom 4 2.0 $nf
    if {$gate == $loadgate} {
        tap nsd 64.4 88.4 $tapy
        hline m1 $tapy [expr {$loadvdd - 0.15}] 64.5 0.13
    }
    strap $bottom 4 [expr {min($gate - 0.15, $first + 0.21)}] [expr {max($gate + 0.15, $last - 0.21)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$first + $i * [pitch 2.0]}]
        if {$i % 2 == 0} {
            down $x $bottom $tapy
        } else {
            via $x [expr {$bottom + 2.0}]
        }
    }
    set y [expr {$bottom + 2.0}]
    hline m2 $y [expr {min($outjoint, $first + [pitch 2.0]) - 0.15}] [expr {max($outjoint, $last - [pitch 2.0]) + 0.15}]
    via $outjoint $y
}
vline m1 $outjoint [expr {[dict get $rows load1] + 1.85}] [expr {$outrow + 0.15}] 0.15
via $outjoint $outrow
hline m2 $outrow [expr {$outjoint - 0.15}] $width

# pload joints, the right one down to MNL
vline m1 $gateline [expr {[padrow [dict get $rows load1] 4] - 0.15}] \
    [expr {[padrow [dict get $rows load3] 4] + 0.15}] 0.15
vline m1 $loadgate [expr {$mnlrow - 0.15}] [expr {[padrow [lindex $upperloads 1] 4] + 0.15}] 0.15
via $gateline $ploadrow
via $loadgate $ploadrow
hline m2 $ploadrow [expr {$gateline - 0.15}] $loadgate

# ----------------------------------------------------------------------
# Load bias
# ----------------------------------------------------------------------

# MPL, diode connected: source down to the load2 tap, drain up to the
# pload line, gate pads on the right joined to the drain
lassign $mplcentre x y
place out_stage_mpl $x $y 90
set mplsource [expr {$y - 1.19}]
set mpldrain  [expr {$y + 1.19}]
vline m1 $x [expr {[dict get $rows load2] - 1.03}] $mplsource
vline m1 [expr {$x - 1.0}] $mpldrain $ploadrow
via [expr {$x - 1.0}] $ploadrow
rect m1 [expr {$x + 2.2}] [expr {$y + 0.8}] [expr {$x + 2.705}] [expr {$mpldrain + 0.13}]

# MHPL, pads below: source up to the load3 tap, drain to the pload line
set mhpldrain [expr {$mhplfirst + [pitch 0.13]}]
set mhplgate  [expr {$mhplfirst + [pitch 0.13] / 2}]
set mhplpad   [expr {$mhplbottom - 0.30}]
mos out_stage_mhpl $mhplfirst $mhplbottom 1 0.13 1 bottom
vline m1 $mhplfirst [expr {$mhplbottom + 0.93}] [expr {[dict get $rows load3] - 0.77}]
vline m1 $mhpldrain [expr {$mhplbottom + 0.93}] $ploadrow
via $mhpldrain $ploadrow

# pdb from its bus below the vss rail to the MHPL gate, on Metal4
foreach y [list $pdbrow $mhplpad] {
    via2 $mhplgate $y
    via3 $mhplgate $y
}
via $mhplgate $mhplpad
vline m4 $mhplgate $pdbrow $mhplpad 0.15

# MNL, source to its tie and the tie to the vss line, drain across to
# the right pload joint
set mnldrain [expr {$mnlfirst + [pitch 2.0]}]
set mnlgate  [expr {$mnlfirst + [pitch 2.0] / 2}]
mos out_stage_mnl $mnlfirst $mnlbottom 2 2.0 1
tap psd [expr {$mnlfirst - 0.6}] [expr {$mnldrain + 0.6}] $mnltap
hline m1 $mnltap [expr {$mnldrain + 0.5}] [expr {$vssline + 0.15}] 0.13
down $mnlfirst $mnlbottom $mnltap
hline m1 $mnlrow [expr {$mnldrain - 0.13}] [expr {$loadgate + 0.15}]

# nbias from the end of its line, on Metal3 across the centring sink
padvia $mnlgate $mnlbottom 2
set mnlpad [expr {$mnlbottom + 2.30}]
set nbiasriser 63.0
foreach {x y} [list $nbiasriser $nbiasrow $mnlgate $mnlpad] {
    via2 $x $y
}
hline m3 $nbiasrow $nbiasriser $mnlgate
vline m3 $mnlgate $nbiasrow $mnlpad 0.15

# ----------------------------------------------------------------------
# Common gate and its bias
# ----------------------------------------------------------------------

hline m2 $nbiasrow 0 [expr {$nbiasjoint + 0.15}]
hline m2 $ncentrow 0 [expr {$ncentjoint + 0.15}]

# MRS, source to the bottom tap, gate to nbias
mos out_stage_mrs $mrsfirst $nmosbottom 2 2.0 1
set pcas [expr {$mrsfirst + [pitch 2.0]}]
down $mrsfirst $nmosbottom 0.4
via $nbiasjoint $nbiasrow
vline m1 $nbiasjoint $nbiasrow [padrow $nmosbottom 2] 0.15
strap $nmosbottom 2 [expr {$nbiasjoint - 0.15}] [expr {$pcas - 0.21}]

# pcas from the MRS drain to the MCG gates and up to MRC
hline m1 2.3 $pcas [expr {$pcasline + 0.15}]
vline m1 $pcasline 2.15 [padrow $mcgbottom 4] 0.15

# MCG in a well of its own, tied to sq1
set mcglast [expr {$mcgfirst + 4 * [pitch 0.5]}]
rect nwell 71.6 0.87 76.1 6.85
tap nsd 72.0 75.7 $mcgtap
mos out_stage_mcg $mcgfirst $mcgbottom 4 0.5 4
strap $mcgbottom 4 [expr {$pcasline - 0.15}] [expr {$mcglast - 0.21}]
padvia $pcasline $mcgbottom 4
foreach i {0 2 4} {
    set x [expr {$mcgfirst + $i * [pitch 0.5]}]
    down $x $mcgbottom $mcgtap
    via $x $sq1row
}
foreach i {1 3} {
    via [expr {$mcgfirst + $i * [pitch 0.5]}] $mcgrow
}
hline m2 $sq1row $sq1line [expr {$mcglast + 0.15}]
hline m2 $mcgrow [expr {$mcgfirst + [pitch 0.5] - 0.15}] [expr {$tinline + 0.15}]

# MRC in a well of its own, tied to rd, diode connected
set mrcdrain [expr {$mrcfirst + [pitch 0.5]}]
rect nwell 65.54 22.48 67.34 27.05
tap nsd 65.85 67.03 $rdrow
mos out_stage_mrc $mrcfirst $mrcbottom 3 0.5 1
down $mrcfirst $mrcbottom $rdrow
via $mrcfirst $rdrow
hline m2 $rdrow [expr {$rd - 0.15}] [expr {$mrcfirst + 0.15}]
strap $mrcbottom 3 [expr {$mrcfirst + 0.21}] [expr {$mrcdrain + 0.13}]
up $mrcdrain $mrcbottom 3
via $mrcdrain $pcasrow
hline m2 $pcasrow [expr {$mrcdrain - 0.15}] [expr {$pcasline + 0.15}]
vline m2 $pcasline [padrow $mcgbottom 4] [expr {$pcasrow + 0.15}] 0.15

# ----------------------------------------------------------------------
# Centring sink
# ----------------------------------------------------------------------

# two rows of two fingers, the drain (tin) in the middle of each
set mcentlast [expr {$mcentfirst + 2 * [pitch 12.0]}]
foreach bottom $mcentbottom {
    set tapy [expr {$bottom - 0.9}]
    mos out_stage_mcent $mcentfirst $bottom 6 12.0 2
    tap psd 64.5 89.5 $tapy
    hline m1 $tapy 89.0 [expr {$vssline + 0.15}] 0.13
    down $mcentfirst $bottom $tapy
    down $mcentlast $bottom $tapy
    via $tinline [expr {$bottom + 3.0}]
    strap $bottom 6 [expr {$ncentjoint - 0.15}] [expr {$mcentlast - 0.21}]
}
via $ncentjoint $ncentrow
vline m1 $ncentjoint $ncentrow [expr {[padrow [lindex $mcentbottom 1] 6] + 0.15}] 0.15
vline m1 $vssline 0.27 [expr {$mnltap + 0.13}] 0.15

# ----------------------------------------------------------------------
# Transimpedance stage
# ----------------------------------------------------------------------

# MTIA, sources to the ts plate, drains to out, gates to tin
lassign $tsplate tsleft tsbottom tsright tstop
mos out_stage_mtia $mtiafirst $nmosbottom 4 0.18 8
for {set i 0} {$i <= 8} {incr i} {
    set x [expr {$mtiafirst + $i * [pitch 0.18]}]
    if {$i % 2 == 0} {
        vline m1 $x $tsbottom [expr {$nmosbottom + 0.07}]
    } else {
        via $x $mtiarow
    }
}
hline m2 $mtiarow [expr {$mtiafirst + [pitch 0.18] - 0.15}] [expr {$outline + 0.15}]
strap $nmosbottom 4 [expr {$tinline - 0.15}] [expr {$mtiafirst + 8 * [pitch 0.18] - 0.15}]
padvia $tinline $nmosbottom 4

# MST below the rail. Its drains rise into the ts plate, which joins
# them to the MTIA sources on Metal1 alone, because one via1 cut costs
# about 10 ohm and the plate with its stubs about 0.15 ohm. Its sources
# go up to the rail on Metal2 over the plate.
set mstlast [expr {$mstfirst + 6 * [pitch 0.13]}]
set msttop  [expr {$mstbottom + 6.0}]
mos out_stage_mst $mstfirst $mstbottom 6 0.13 6 bottom
rect m1 $tsleft $tsbottom $tsright $tstop
for {set i 0} {$i <= 6} {incr i} {
    set x [expr {$mstfirst + $i * [pitch 0.13]}]
    if {$i % 2 == 0} {
        vline m1 $x [expr {$msttop - 0.07}] $tsbottom
    } else {
        viafield via1 [expr {$x - 0.1}] [expr {$mstbottom + 0.6}] [expr {$x + 0.1}] [expr {$msttop - 0.15}]
    }
}
rect m2 [expr {$mstfirst + [pitch 0.13] - 0.15}] [expr {$mstbottom + 0.55}] \
    [expr {$mstlast - [pitch 0.13] + 0.15}] 0

# MST gates to the pdb bus at both ends
rect m1 [expr {$mstfirst - 0.75}] [expr {$mstbottom - 0.30}] \
    [expr {$mstlast + 0.75}] [expr {$mstbottom - 0.14}]
foreach x [list [expr {$mstfirst - 0.6}] [expr {$mstlast + 0.6}]] {
    via $x $pdbrow
}

# tin wire and pin
vline m2 $tinline [expr {$mcgrow - 0.15}] [expr {[lindex $mcentbottom 1] + 3.15}] 0.15
hline m2 $tinrow [expr {$tinline - 0.15}] $width

# CF, top plate to out on TopMetal1, bottom plate to rfb
lassign $cf x y
place out_stage_cf $x $y
rect m6 [expr {$x + 0.6}] [expr {$y - 0.82}] [expr {$cfout + 0.63}] [expr {$y + 0.82}]
rect via5 [expr {$cfout - 0.31}] [expr {$y - 0.31}] [expr {$cfout + 0.31}] [expr {$y + 0.31}]
stack $cfout $y
stack $fbstack $rfbrow
hline m2 $rfbrow [expr {$fbstack - 0.2}] [expr {[resx 0] + 0.15}]

# RF, six segments in series
place out_stage_rf {*}$rescentre
foreach {k y} [list 0 $headtop 2 $headtop 4 $headtop 1 $headbottom 3 $headbottom] {
    rect m1 [expr {[resx $k] + 0.2}] [expr {$y - 0.08}] [expr {[resx [expr {$k + 1}]] - 0.2}] [expr {$y + 0.08}]
}
via [resx 0] $headbottom
rect m1 [expr {[resx 5] + 0.2}] [expr {$headbottom - 0.08}] [expr {$outline + 0.15}] [expr {$headbottom + 0.08}]

# out up the right edge to the load rows
vline m1 $outline [expr {$headbottom - 0.08}] [expr {$outrow + 0.15}] 0.15
via $outline $mtiarow
via $outline $outrow

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

# in the order of the schematic's ports
pin vdd 0 [expr {$height - 0.8}] $width $height
pin vss 0 0 $width 0.8
foreach net {nbias psq ncent sq1 sq2} y [list $nbiasrow $psqrow $ncentrow $sq1row $sq2row] {
    pin $net 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}
foreach net {tin fb out} y [list $tinrow $fbrow $outrow] {
    pin $net [expr {$width - 0.5}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}
pin pd 0 [expr {$pdinrow - 0.15}] 0.5 [expr {$pdinrow + 0.15}]
lassign $footplate x1 y1 x2 y2
pin foot $x1 $y1 $x2 $y2 m5

write_cell out_stage
quit -noprompt
