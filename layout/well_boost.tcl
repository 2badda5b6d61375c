proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc contact {cut lower upper x y size pad} {
    set half [expr {$pad / 2.0}]
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$size / 2.0}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {contact mcon locali metal1 $x $y 0.17 0.35}
proc via1 {x y} {contact via1 metal1 metal2 $x $y 0.26 0.4}
proc via2 {x y} {contact via2 metal2 metal3 $x $y 0.28 0.5}
proc via3 {x y} {contact via3 metal3 metal4 $x $y 0.32 0.6}

# The generators put an instance's boundary corner at the box corner, so the box is offset
# by the boundary to land the device origin on (x, y).
proc device {name type x y corner_x corner_y args} {
    box [expr {$x + $corner_x}]um [expr {$y + $corner_y}]um \
        [expr {$x + $corner_x}]um [expr {$y + $corner_y}]um
    magic::gencell sky130::$type $name {*}$args
}

# A label needs paint of its layer in the top cell itself.
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

load well_boost

# PLACEMENT
# The A half lies at negative x and the B half is its mirror image, except for the levels of
# the two cross-coupling wires.
set nmos_x 3.0
set pmos_x 1.54
set pmos_y 10.0
set cap_x 5.2
set cap_y 17.25
set rail_x 5.4

foreach {side sign inner outer} {A -1 viagr viagl B 1 viagl viagr} {
    # Drain of the recharge switch faces out, its source in; gate contact below.
    device MWN$side sky130_fd_pr__nfet_g5v0d10v5 [expr {$sign * $nmos_x}] 0 -1.065 -1.06 \
        w 0.5 l 0.5 nf 1 guard 1 topc 0 botc 1 $inner 100

    # Source and well tap of the rail switch face out, its drain in.
    device MWP$side sky130_fd_pr__pfet_g5v0d10v5 [expr {$sign * $pmos_x}] $pmos_y -1.065 -1.085 \
        w 0.5 l 0.5 nf 1 guard 1 topc 0 botc 1 $outer 100

    device CW$side sky130_fd_pr__cap_mim_m3_1 [expr {$sign * $cap_x}] $cap_y -4.48 -3.75 \
        w 7.1 l 7.1
    if {$sign < 0} {
        select cell CW$side
        sideways
    }
}
select clear

# DEEP N-WELL
# The MV ring of the generator, with the isolated p-well of both recharge switches inside.
box -6.4um -3.6um 6.4um 3.6um
sky130::mvdeep_nwell_draw
mcon 0 -3.63
wire metal1 0 -3.63 0.8 -3.63 0.3
port_label DNW metal1 0.6 -3.63

# P-WELL TAP
wire metal1 -1.935 -0.85 1.935 -0.85 0.3
port_label PW metal1 0 -0.85

# SUBSTRATE RING
# Unlabelled on purpose, so that it is tied to the substrate. It sits at ground, so the
# thin-oxide tap serves, and the thick-oxide one would be narrower than its own marker.
box -4.2um 7.0um 4.2um 13.0um
sky130::subconn_guard_draw

# WELL RAIL
# Both rail switch taps are joined on li across the top of their rings.
rect locali -1.0 11.0 1.0 11.17
foreach sign {-1 1} {
    wire metal1 [expr {$sign * 2.605}] 10.155 [expr {$sign * 1.935}] 10.155 0.23
}
port_label WR metal1 -2.605 10.0

foreach {side sign cross_y} {A -1 6.4 B 1 5.6} {
    set rail [expr {$sign * $rail_x}]

    # FLYING NODE
    # The top plate leaves the capacitor on met4 and drops to met2 clear of the bottom plate.
    wire metal4 $rail 11.9 $rail 14.2 0.6
    rect metal3 [expr {$rail - 0.3}] 10.8 [expr {$rail + 0.3}] 12.2
    via3 $rail 11.9
    via2 $rail 11.1
    wire metal2 $rail 12.4 $rail 0.155 0.3
    via1 $rail 0.155
    wire metal1 $rail 0.155 [expr {$sign * ($nmos_x + 0.395)}] 0.155 0.23

    set drain_x [expr {$sign * ($pmos_x - 0.395)}]
    wire metal1 $drain_x 10.18 $drain_x 12.4 0.23
    via1 $drain_x 12.4
    wire metal2 $drain_x 12.4 $rail 12.4 0.3

    # Cross-coupled gate of the other rail switch
    set gate_x [expr {-$sign * $pmos_x}]
    wire metal1 $gate_x 9.61 $gate_x $cross_y 0.3
    via1 $gate_x $cross_y
    wire metal2 $rail $cross_y $gate_x $cross_y 0.3
    port_label W$side metal2 $rail 3.0

    # SOURCE AND GATE
    set source_x [expr {$sign * ($nmos_x - 0.395)}]
    wire metal1 $source_x 0.155 $source_x 4.5 0.23
    port_label IN$side metal1 $source_x 4.3
    set nmos_gate [expr {$sign * $nmos_x}]
    wire metal1 $nmos_gate -0.37 $nmos_gate -5.6 0.3
    port_label G$side metal1 $nmos_gate -5.4

    # DRIVEN PLATE
    port_label P$side metal3 [expr {$sign * ($cap_x + 3.8)}] $cap_y
}

# OUTPUT
select top cell
gds write well_boost.gds
quit -noprompt
