# ======================================================================
# squarer.tcl  Layout of the squarer pair
# ======================================================================

source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

set width  47.7
set finger 0.735
set drawn  0.74
set length 7.35
set pitch  [expr {$length + 0.38}]
set centre [expr {$width / 2}]
set origin 2.25

proc terminal {i} {expr {$::centre + ($i - 3) * $::pitch}}
proc gate {i} {expr {$::centre + ($i - 2.5) * $::pitch}}

# The generator draws about the outline with the pads, so with pads on
# top only the diffusion sits 0.095 um below the origin.
set drawnlow [expr {$origin - 0.095 - $drawn / 2}]
set diffhigh [expr {$origin - 0.095 + $drawn / 2}]
set difflow  [expr {$diffhigh - $finger}]
set sdlow    [expr {$difflow + 0.07}]
set padlow   [expr {$diffhigh + 0.14}]
set padhigh  [expr {$diffhigh + 0.30}]
set padrow   [expr {($padlow + $padhigh) / 2}]

set tap   0.25
set out   1.25
set inn   3.35

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# Six fingers of half the device width in one diffusion: dummy, M1, M2,
# M2, M1, dummy. Terminals 2 and 4 are the drains and the others are vss.
load squarer_pair -force
sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] [list \
    w $drawn l $length nf 6 conn_gates 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]]

# The generator draws at the origin of the edit cell, so the pair is
# drawn in a cell of its own, placed and flattened.
load squarer -force
snap internal
box values ${centre}um ${origin}um ${centre}um ${origin}um
flatten -doinplace [getcell squarer_pair child 0 0]

# Magic rounds each half of a centred finger to its 5 nm grid, so the
# fingers are drawn 0.74 um wide and trimmed to 0.735 um at their lower
# edge, where the poly runs on as before.
box values 0um ${drawnlow}um ${width}um ${difflow}um
erase nmos
erase ndiff
for {set i 0} {$i < 6} {incr i} {
    rect poly [expr {[gate $i] - $length / 2}] $drawnlow [expr {[gate $i] + $length / 2}] $difflow
}

# ----------------------------------------------------------------------
# Substrate tie and vss rail
# ----------------------------------------------------------------------

rect psd 0.4 [expr {$tap - 0.2}] [expr {$width - 0.4}] [expr {$tap + 0.2}]
rect psc 0.55 [expr {$tap - 0.08}] [expr {$width - 0.55}] [expr {$tap + 0.08}]
hline m1 $tap 0.5 [expr {$width - 0.5}] 0.18
hline m2 $tap 0 $width 0.25
for {set x 1.3} {$x < $width - 1} {set x [expr {$x + 1.0}]} {
    via $x $tap
}

foreach i {0 1 3 5 6} {
    vline m1 [terminal $i] $tap $sdlow
}

# ----------------------------------------------------------------------
# Drains to out
# ----------------------------------------------------------------------

foreach i {2 4} {
    vline m1 [terminal $i] [expr {$out - 0.15}] $sdlow
    via [terminal $i] $out
}
hline m2 $out [expr {[terminal 2] - 0.15}] $width

# ----------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------

# inp: outer fingers, through an M2 strap over the pad row
foreach i {1 4} {
    rect m1 [expr {[gate $i] - 0.15}] [expr {$padrow - 0.105}] \
        [expr {[gate $i] + 0.15}] [expr {$padrow + 0.105}]
    via [gate $i] $padrow
}
hline m2 $padrow 0 [expr {[gate 4] + 0.15}]

# inn: inner fingers, joined in M1 and taken up past the inp strap
rect m1 [gate 2] $padlow [gate 3] $padhigh
vline m1 [terminal 3] $padlow [expr {$inn + 0.15}]
via [terminal 3] $inn
hline m2 $inn 0 [expr {[terminal 3] + 0.15}]

# dummy gates to the outer vss terminals
foreach {i finger side} {0 0 1 6 5 -1} {
    vline m1 [terminal $i] $sdlow $padhigh
    rect m1 [expr {[terminal $i] - 0.13 * $side}] $padlow \
        [expr {[gate $finger] - 2.0 * $side}] $padhigh
}

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

pin vss 0 [expr {$tap - 0.25}] $width [expr {$tap + 0.25}]
pin inp 0 [expr {$padrow - 0.15}] 0.5 [expr {$padrow + 0.15}]
pin inn 0 [expr {$inn - 0.15}] 0.5 [expr {$inn + 0.15}]
pin out [expr {$width - 0.5}] [expr {$out - 0.15}] $width [expr {$out + 0.15}]

write_cell squarer
quit -noprompt
