proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc device {name generator params} {
    load $name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    save $name
}

proc place {name x y {orient ""}} {
    load pump_stage
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $name child 0 0
    } else {
        getcell $name $orient child 0 0
    }
}

proc via {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal 1 to metal 4 at a drain
proc stack {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.3}] [expr {$x + 0.19}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.24}] [expr {$x + 0.13}] [expr {$y + 0.24}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Start from scratch, since load reads any stale .mag left in the build folder.
foreach name {pump_stage pump_stage_mim pump_stage_nsw pump_stage_psw} {
    file delete -force $name.mag
}

# DEVICES
# The offsets in the wiring below are those of the generators' drawings at these sizes.
device pump_stage_mim sky130_fd_pr__cap_mim_m3_1 {w 32 l 32}                  ;# 2 pF flying capacitor
device pump_stage_nsw sky130_fd_pr__nfet_g5v0d10v5 {w 3 l 0.5 topc 0}         ;# input switch
device pump_stage_psw sky130_fd_pr__pfet_g5v0d10v5 {w 1.5 l 0.5 nf 2 botc 0}  ;# output switch, 3 um in two fingers

load pump_stage

# FLOORPLAN
# Both switches of a half sit in the column between the plates, next to their own plate.
set column 5.5
set mimx [expr {$column + 16.93}]
set yp 6.3
set yn -4.8

# FLYING CAPACITORS
place pump_stage_mim [expr {-$mimx}] 0 h
place pump_stage_mim $mimx 0

# SWITCHES
place pump_stage_psw -1.935 $yp
place pump_stage_psw 1.935 $yp
place pump_stage_nsw -1.35 $yn
place pump_stage_nsw 1.35 $yn

# DEEP N-WELL
box values -4.45um [expr {$yn - 4.4}]um 4.45um [expr {$yn + 4.4}]um
sky130::deep_nwell_draw

# SUBSTRATE RING
# The top side sits 0.82 um from the n-well, not 1 um as the others do. At 1 um the gap between
# the thick-oxide layers of ring and well stayed open and left a 0.54 um strip of it (hvi.1).
box values -4.87um [expr {$yp - 3.06}]um 4.87um [expr {$yp + 2.88}]um
sky130::mvsubconn_guard_draw

# WIRING
# Each gate wire leaves the column outside its switch lead, with a well wire between them (NW
# above, PW below). A gate edge coupled into a lead is counted as reverse charge by the probe
# on that lead.
foreach side {-1 1} {
    # output switch
    set x [expr {$side * 1.935}]
    set outer [expr {$x - $side * 0.79}]
    rect metal1 [expr {$x - 0.905}] [expr {$yp - 1.85}] [expr {$x + 0.905}] [expr {$yp - 1.5}]
    rect metal1 [expr {$x - 0.905}] [expr {$yp - 1.5}] [expr {$x - 0.675}] [expr {$yp - 0.9}]
    rect metal1 [expr {$x + 0.675}] [expr {$yp - 1.5}] [expr {$x + 0.905}] [expr {$yp - 0.9}]
    rect metal1 [expr {$x - 0.625}] [expr {$yp + 0.775}] [expr {$x + 0.625}] [expr {$yp + 1.005}]
    stack $x [expr {$yp - 0.18}]
    via $outer [expr {$yp - 1.675}]
    set lead [expr {$side * 0.55}]
    rect metal2 [expr {min($outer, $lead) - 0.15}] [expr {$yp - 1.825}] [expr {max($outer, $lead) + 0.15}] [expr {$yp - 1.525}]
    rect metal2 [expr {$lead - 0.15}] [expr {$yp - 1.825}] [expr {$lead + 0.15}] 16.2
    set gate [expr {$x + $side * 0.4}]
    via $gate [expr {$yp + 0.89}]
    set gatewire [expr {$side * 3.3}]
    rect metal2 [expr {min($gate, $gatewire) - 0.15}] [expr {$yp + 0.74}] [expr {max($gate, $gatewire) + 0.15}] [expr {$yp + 1.04}]
    rect metal2 [expr {$gatewire - 0.15}] [expr {$yp + 0.74}] [expr {$gatewire + 0.15}] 16.2
    via $x [expr {$yp + 1.585}]
    rect metal2 [expr {$x - 0.15}] [expr {$yp + 1.585}] [expr {$x + 0.15}] 16.2
    rect mcon [expr {$x - 0.085}] [expr {$yp + 1.5}] [expr {$x + 0.085}] [expr {$yp + 1.67}]
    rect metal1 [expr {$x - 0.3}] [expr {$yp + 1.44}] [expr {$x + 0.3}] [expr {$yp + 1.73}]

    # input switch
    set x [expr {$side * 1.35}]
    set drain [expr {$x + $side * 0.395}]
    set source [expr {$x - $side * 0.395}]
    stack $drain [expr {$yn + 0.9}]
    set bridge [expr {$side * 0.5}]
    rect metal1 [expr {min($source, $bridge)}] [expr {$yn - 1.19}] [expr {max($source, $bridge)}] [expr {$yn - 0.81}]
    via $bridge [expr {$yn - 1.0}]
    rect metal2 [expr {$bridge - 0.1}] -16.2 [expr {$bridge + 0.1}] [expr {$yn - 1.0}]
    via $x [expr {$yn - 1.66}]
    set gatewire [expr {$side * 3.3}]
    rect metal2 [expr {min($x, $gatewire) - 0.15}] [expr {$yn - 1.81}] [expr {max($x, $gatewire) + 0.15}] [expr {$yn - 1.51}]
    rect metal2 [expr {$gatewire - 0.15}] -16.2 [expr {$gatewire + 0.15}] [expr {$yn - 1.51}]
    set tap [expr {$x + $side * 1.065}]
    rect mcon [expr {$tap - 0.085}] [expr {$yn - 0.085}] [expr {$tap + 0.085}] [expr {$yn + 0.085}]
    rect metal1 [expr {$tap - 0.115}] [expr {$yn - 2.3}] [expr {$tap + 0.115}] [expr {$yn + 0.4}]
    via $tap [expr {$yn - 2.3}]
    rect metal2 [expr {$tap - 0.15}] -16.2 [expr {$tap + 0.15}] [expr {$yn - 2.3}]
    set ring [expr {$side * 3.5}]
    rect mcon [expr {$ring - 0.085}] [expr {$yn - 4.515}] [expr {$ring + 0.085}] [expr {$yn - 4.345}]
    rect metal1 [expr {$ring - 0.3}] [expr {$yn - 4.575}] [expr {$ring + 0.3}] [expr {$yn - 4.285}]

    # flying node
    set plate [expr {$side * ($column + 0.395)}]
    rect metal4 [expr {min($plate + $side * 0.5, $side * 1.635)}] [expr {$yp - 0.68}] [expr {max($plate + $side * 0.5, $side * 1.635)}] [expr {$yp + 0.32}]
    rect metal4 [expr {min($plate + $side * 0.5, $drain - $side * 0.3)}] [expr {$yn + 0.4}] [expr {max($plate + $side * 0.5, $drain - $side * 0.3)}] [expr {$yn + 1.4}]
}

# PORTS
# In the order of the schematic's ports
set tab [expr {$mimx + 16.93}]
pin INA metal2 -0.6 -16.2 -0.4 -15.8
pin INB metal2 0.4 -16.2 0.6 -15.8
pin OUTA metal2 -0.7 15.8 -0.4 16.2
pin OUTB metal2 0.4 15.8 0.7 16.2
pin PA metal3 [expr {-$tab}] -1 [expr {0.4 - $tab}] 1
pin PB metal3 [expr {$tab - 0.4}] -1 $tab 1
pin GA metal2 -3.45 -16.2 -3.15 -15.8
pin GB metal2 3.15 -16.2 3.45 -15.8
pin HA metal2 -3.45 15.8 -3.15 16.2
pin HB metal2 3.15 15.8 3.45 16.2
pin PW metal1 -2.53 [expr {$yn - 0.4}] -2.3 [expr {$yn + 0.4}]
pin DNW metal1 -3.8 [expr {$yn - 4.575}] -3.2 [expr {$yn - 4.285}]
pin NW metal1 -2.235 [expr {$yp + 1.44}] -1.635 [expr {$yp + 1.73}]
pin A metal4 -5 [expr {$yp - 0.68}] -4 [expr {$yp + 0.32}]
pin B metal4 4 [expr {$yp - 0.68}] 5 [expr {$yp + 0.32}]

save pump_stage
gds write pump_stage.gds
quit -noprompt
