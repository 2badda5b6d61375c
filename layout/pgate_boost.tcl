load pgate_boost
tech unlock *
units internal

# Sizes are in um, on the internal grid of 5 nm. A rectangle of the A half is
# given once, and the B half takes it turned by 180 degrees about the origin.
proc grid {um} { return [expr {int(round($um * 200.0))}] }

proc area {x1 y1 x2 y2 {turn 1}} {
    set xs [lsort -real [list [expr {$turn * $x1}] [expr {$turn * $x2}]]]
    set ys [lsort -real [list [expr {$turn * $y1}] [expr {$turn * $y2}]]]
    box values [grid [lindex $xs 0]] [grid [lindex $ys 0]] [grid [lindex $xs 1]] [grid [lindex $ys 1]]
}

proc rect {layer x1 y1 x2 y2 {turn 1}} {
    area $x1 $y1 $x2 $y2 $turn
    paint $layer
}

proc square {x y half {turn 1}} {
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $turn
}

# The generators align the fixed box of a cell, so its origin, the device centre,
# is placed from that box.
proc place {cell name x y flip} {
    set fixed [cellname list property $cell FIXED_BBOX]
    set bottom [expr {[grid $y] + [lindex $fixed 1]}]
    if {$flip} {
        set left [expr {[grid $x] - [lindex $fixed 2]}]
        box values $left $bottom $left $bottom
        getcell $cell h
    } else {
        set left [expr {[grid $x] + [lindex $fixed 0]}]
        box values $left $bottom $left $bottom
        getcell $cell
    }
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

# DEVICES
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 pfet_gen w 0.5 l 0.5 nf 1 m 1 guard 1
set pfet [instance list celldef pfet_gen]
delete
set plate 7.1
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim_gen w $plate l $plate
set mim [instance list celldef mim_gen]
delete
select clear

set dx 1.065                    ;# the two n-well tap rings share their inner side
set sx 3.5                      ;# via stack just outside the substrate ring
set cx [expr {$sx + 0.3 + 1.34 + $plate / 2 + 0.73}]   ;# capacitor 1.34 um from the metal 3 of the via stack
place $pfet MHA [expr {-$dx}] 0 1
place $pfet MHB $dx 0 0
place $mim CHA [expr {-$cx}] 0 1
place $mim CHB $cx 0 0
select clear

# SUBSTRATE RING
# Unlabelled, 0.76 um from the n-well taps.
area -3.135 -2.265 3.135 2.265
sky130::mvsubconn_guard_draw

# DRAIN TO PLATE
# The drain leaves the well on metal 1 and climbs to its plate outside the substrate ring.
set drain [expr {$dx + 0.28}]
set gate [expr {$dx - 0.23}]
foreach turn {1 -1} {
    rect metal1 [expr {-$sx - 0.18}] -0.15 [expr {-$drain}] 0.15 $turn
    square [expr {-$sx}] 0 0.13 $turn
    sky130::via1_draw
    square [expr {-$sx}] 0 0.14 $turn
    sky130::via2_draw
    square [expr {-$sx}] 0 0.16 $turn
    sky130::via3_draw
    rect metal3 [expr {-$sx - 0.3}] -0.25 [expr {-$sx + 0.3}] 0.25 $turn
    rect metal4 [expr {-$cx + $plate / 2 + 0.45}] -0.3 [expr {-$sx + 0.165}] 0.3 $turn
}

# CROSS-COUPLING
# The drain of each half runs on metal 2 along the top of the tap rings to the
# top gate contact of the other half.
foreach turn {1 -1} {
    rect metal1 $gate 0.455 [expr {$gate + 0.46}] 1.44 $turn
    area [expr {$gate + 0.1}] 1.13 [expr {$gate + 0.36}] 1.39 $turn
    sky130::via1_draw
    rect metal2 [expr {-$sx - 0.15}] 0 [expr {-$sx + 0.15}] 1.44 $turn
    rect metal2 [expr {-$sx - 0.15}] 1.08 [expr {$gate + 0.36}] 1.44 $turn
}

# SOURCES
rect metal1 [expr {-$dx + 0.28}] -0.15 [expr {$dx - 0.28}] 0.15
rect metal1 -0.15 -0.15 0.15 3.0

# WELL TAPS
foreach turn {1 -1} {
    area [expr {-$dx - 1.0}] 1.175 [expr {-$dx - 0.55}] 1.345 $turn
    sky130::mcon_draw
}

# PORTS
pin OUT metal1 -0.15 2.6 0.15 3.0
pin NW metal1 [expr {-$dx - 1.0}] 1.195 [expr {-$dx - 0.55}] 1.325
pin HA metal4 -4.95 -0.2 -4.55 0.2
pin HB metal4 4.55 -0.2 4.95 0.2
pin RA metal3 [expr {-$cx - $plate / 2 - 0.75}] -1.0 [expr {-$cx - $plate / 2 - 0.55}] 1.0
pin RB metal3 [expr {$cx + $plate / 2 + 0.55}] -1.0 [expr {$cx + $plate / 2 + 0.75}] 1.0

select top cell
gds write pgate_boost.gds
quit -noprompt
