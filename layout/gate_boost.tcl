load gate_boost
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
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 nfet_gen w 1 l 0.5 nf 1 m 1 guard 1
set nfet [instance list celldef nfet_gen]
delete
set plate 6.3
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim_gen w $plate l $plate
set mim [instance list celldef mim_gen]
delete
select clear

set dx 1.35                     ;# tap rings 0.28 um apart, on separate thick-oxide implants
set sx 3.35                     ;# via stack between the deep n-well ring and the capacitor
set cx [expr {$sx + 0.3 + 1.34 + $plate / 2 + 0.73}]   ;# capacitor 1.34 um from the metal 3 of the via stack
place $nfet MXA [expr {-$dx}] 0 1
place $nfet MXB $dx 0 0
place $mim CXA [expr {-$cx}] 0 1
place $mim CXB $cx 0 0
select clear

# DEEP N-WELL
# Its n-well ring, 1.03 um inside the edge, clears the p-well that the transistors draw.
area -3.8 -2.85 3.8 2.85
sky130::mvdeep_nwell_draw

# DRAIN TO PLATE
# The drain leaves the wells on metal 1 and climbs to its plate beside the deep n-well.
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
    rect metal1 $gate 0.66 [expr {$gate + 0.46}] 1.48 $turn
    area [expr {$gate + 0.1}] 1.17 [expr {$gate + 0.36}] 1.43 $turn
    sky130::via1_draw
    rect metal2 [expr {-$sx - 0.15}] 0 [expr {-$sx + 0.15}] 1.48 $turn
    rect metal2 [expr {-$sx - 0.15}] 1.12 [expr {$gate + 0.36}] 1.48 $turn
}

# SOURCES
rect metal1 [expr {-$dx + 0.28}] -0.15 [expr {$dx - 0.28}] 0.15
rect metal1 -0.15 -0.15 0.15 3.9

# WELL TAPS
foreach turn {1 -1} {
    area [expr {-$dx - 1.0}] 1.38 [expr {-$dx - 0.55}] 1.55 $turn
    sky130::mcon_draw
}
area -0.5 -2.965 0.5 -2.795
sky130::mcon_draw

# PORTS
pin VIN metal1 -0.15 3.5 0.15 3.9
pin PW metal1 [expr {-$dx - 1.0}] 1.4 [expr {-$dx - 0.55}] 1.53
pin DNW metal1 -0.5 -2.95 0.5 -2.81
pin GA metal4 -4.8 -0.2 -4.4 0.2
pin GB metal4 4.4 -0.2 4.8 0.2
pin QA metal3 [expr {-$cx - $plate / 2 - 0.75}] -1.0 [expr {-$cx - $plate / 2 - 0.55}] 1.0
pin QB metal3 [expr {$cx + $plate / 2 + 0.55}] -1.0 [expr {$cx + $plate / 2 + 0.75}] 1.0

select top cell
gds write gate_boost.gds
quit -noprompt
