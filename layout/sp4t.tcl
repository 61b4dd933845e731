# SP4T switch layout

# load the shared drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# delete saved cells first, since load would reuse them
foreach stale [glob -nocomplain sp4t.mag sp4t_*.mag] {file delete $stale}

# draw the devices
# Via1 covers only the end of each finger that its net leaves by, so that
# the source and drain straps never run side by side over the device.
set series_fingers 12
set shunt_fingers 8
device sp4t_series sg13_lv_nmos [list w 2.5 nf $series_fingers conn_gates 1 viasrc +40 viadrn -40]
device sp4t_shunt sg13_lv_nmos [list w 2.5 nf $shunt_fingers conn_gates 1 viasrc +40 viadrn -40]
device sp4t_rhigh_gate rhigh {w 0.5 l 3 bar 0 guard 0 vias 0}
device sp4t_rhigh_bleed rhigh {w 0.5 l 31 bar 0 guard 0 vias 0}
set cap_side 7.7
device sp4t_cmim cap_cmim [list w $cap_side l $cap_side]

# set the arm's floor plan along its axis (um from the hub centre)
set pitch 0.51
set hub_bar 4.4
set series_y 6.8
set throw_bar 8.3
set shunt_y 11.4
set vss_bar 12.7
set resistor_x 5.0
set ring 18.6
set cap_x 12.0
set cap_y 10.2
set series_half [expr {$pitch * $series_fingers / 2.0}]
set shunt_half [expr {$pitch * $shunt_fingers / 2.0}]

# build one arm: series device, shunt device and their gate resistors
load sp4t_arm
place sp4t_series 0 $series_y
place sp4t_shunt 0 $shunt_y
place sp4t_rhigh_gate $resistor_x [expr {$series_y - 0.36}]
place sp4t_rhigh_gate $resistor_x [expr {$shunt_y - 0.36}]

# strap a device's fingers on Metal3: odd ones down to low, even ones up to high
proc strap {fingers y low high} {
    global pitch
    set half [expr {$pitch * $fingers / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$pitch * $k - $half}]
        if {$k % 2} {
            rect [expr {$x - 0.1}] [expr {$y - 0.95}] [expr {$x + 0.1}] [expr {$y - 0.15}] via2
            rect [expr {$x - 0.1}] $low [expr {$x + 0.1}] [expr {$y - 0.1}] m3
        } else {
            rect [expr {$x - 0.1}] [expr {$y + 0.15}] [expr {$x + 0.1}] [expr {$y + 0.95}] via2
            rect [expr {$x - 0.1}] [expr {$y + 0.1}] [expr {$x + 0.1}] $high m3
        }
    }
}

# strap the series device (hub down, throw up) and the shunt device (throw down, vss up)
strap $series_fingers $series_y [expr {$hub_bar + 0.5}] [expr {$throw_bar + 0.3}]
strap $shunt_fingers $shunt_y [expr {$throw_bar + 1.2}] [expr {$vss_bar + 0.5}]

# join each top gate bar to its resistor
# The joint is narrower than the bar, so that it clears the end finger's strap by the M1.b space.
rect [expr {$series_half - 0.07}] [expr {$series_y + 1.37}] $resistor_x [expr {$series_y + 1.575}] m1
rect [expr {$shunt_half - 0.07}] [expr {$shunt_y + 1.37}] $resistor_x [expr {$shunt_y + 1.575}] m1

# pad the control ends of the gate resistors
foreach y [list $series_y $shunt_y] {
    rect [expr {$resistor_x - 0.23}] [expr {$y - 2.54}] [expr {$resistor_x + 0.23}] [expr {$y - 2.04}] m1
}

# stack the hub bar up to TopMetal1
set bar_half [expr {$series_half + 0.1}]
rect -$bar_half $hub_bar $bar_half [expr {$hub_bar + 1.0}] m3
rect [expr {0.27 - $bar_half}] [expr {$hub_bar + 0.1}] [expr {$bar_half - 0.27}] [expr {$hub_bar + 0.9}] via3 via4 via5

# land the throw bar on TopMetal1 and TopMetal2
rect -$bar_half $throw_bar $bar_half [expr {$throw_bar + 1.8}] m3
rect [expr {0.27 - $bar_half}] [expr {$throw_bar + 0.2}] [expr {$bar_half - 0.27}] [expr {$throw_bar + 1.6}] via3 via4 via5
rect [expr {-0.13 - $bar_half}] [expr {$throw_bar - 0.3}] [expr {$bar_half + 0.13}] [expr {$throw_bar + 2.1}] m6
rect -1.6 [expr {$throw_bar - 0.1}] 1.6 [expr {$throw_bar + 1.9}] via6

# strap the shunt device's vss bar out to the ring
rect [expr {-0.16 - $shunt_half}] $vss_bar [expr {$shunt_half + 0.16}] [expr {$vss_bar + 1.0}] m3
rect -1.0 [expr {$vss_bar + 0.3}] 1.0 [expr {$ring + 0.4}] m3
rect -0.9 [expr {$ring - 0.3}] 0.9 [expr {$ring + 0.3}] via1 via2
save sp4t_arm

# place the four arms alike around the hub
load sp4t
set angles {0 90 180 270}
foreach angle $angles {place sp4t_arm 0 0 $angle}

# cover the hub on TopMetal1 and TopMetal2
rect -5.9 -5.9 5.9 5.9 m6
rect -1.0 -1.0 1.0 1.0 via6

# tie a substrate ring to vss
foreach {layer width} {ptap 0.3 ptapc 0.15 m1 0.4} {
    set a [expr {$ring - $width}]
    set b [expr {$ring + $width}]
    rect -$b -$b $b -$a $layer
    rect -$b $a $b $b $layer
    rect -$b -$a -$a $a $layer
    rect $a -$a $b $a $layer
}

# place C1 in the north-east corner, bottom plate to the ring
place sp4t_cmim $cap_x $cap_y
rect $cap_x [expr {$cap_y - 1.0}] [expr {$ring + 0.4}] [expr {$cap_y + 1.0}] m5
rect [expr {$ring - 0.3}] [expr {$cap_y - 0.9}] [expr {$ring + 0.3}] [expr {$cap_y + 0.9}] via1 via2 via3 via4

# run the bleed resistor along the north side, west end to the ring
place sp4t_rhigh_bleed 0 17.0 90
rect -16.0 16.8 -15.55 [expr {$ring + 0.4}] m1

# carry the port on TopMetal2 from C1's top plate to the bleed resistor's east end
rect [expr {$cap_x - 2.0}] [expr {$cap_y - 2.0}] [expr {$cap_x + 2.0}] [expr {$cap_y + 2.0}] via6
rect 15.5 16.0 17.5 18.0 m1 m2 via1 via2 via3 via4 via5
rect 15.18 15.68 17.82 18.32 m6
rect 15.5 16.0 17.5 18.0 via6
rect $cap_x $cap_y [expr {$cap_x + 2.0}] 18.0 m7
rect $cap_x 16.0 17.5 18.0 m7

# label every port in the top cell
pin hub 0 0 m7
pin port $cap_x $cap_y m7
pin vss -10.0 $ring m1
foreach angle $angles index {0 1 2 3} {
    lassign [turn $angle 0 [expr {$throw_bar + 0.9}]] x y
    pin t$index $x $y m7
    lassign [turn $angle $resistor_x [expr {$series_y - 2.14}]] x y
    pin on$index $x $y m1
    lassign [turn $angle $resistor_x [expr {$shunt_y - 2.14}]] x y
    pin off$index $x $y m1
}

# write the GDS
save sp4t
gds write sp4t
quit -noprompt
