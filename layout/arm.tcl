# Switch arm of the SP4T and the SPDT

# set the arm's floor plan along its axis (um from the hub centre)
set pitch 0.51
set hub_bar 4.4
set series_y 6.8
set throw_bar 8.3
set shunt_y 11.4
set vss_bar 12.7
set ring 18.6

# strap a device's fingers on Metal3: odd ones down to low, even ones up to high
# An odd finger count ends on a low stripe at the east end, which the kit's
# DRC and LVS take as drawn.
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

# build the cell PREFIX_arm from 2.5 um fingers and return the x of its gate resistors
proc arm {prefix series_fingers shunt_fingers gate_length} {
    global pitch hub_bar series_y throw_bar shunt_y vss_bar ring

    # draw the devices
    # Via1 covers only the end of each finger that its net leaves by, so that
    # the source and drain straps never run side by side over the device.
    device ${prefix}_series sg13_lv_nmos [list w 2.5 nf $series_fingers conn_gates 1 viasrc +40 viadrn -40]
    device ${prefix}_shunt sg13_lv_nmos [list w 2.5 nf $shunt_fingers conn_gates 1 viasrc +40 viadrn -40]
    device ${prefix}_rhigh_gate rhigh [list w 0.5 l $gate_length bar 0 guard 0 vias 0]

    # set the resistors beside the wider device
    set series_half [expr {$pitch * $series_fingers / 2.0}]
    set shunt_half [expr {$pitch * $shunt_fingers / 2.0}]
    set resistor_x [expr {$series_half + 1.94}]

    # place the devices and their gate resistors
    load ${prefix}_arm
    place ${prefix}_series 0 $series_y
    place ${prefix}_shunt 0 $shunt_y
    place ${prefix}_rhigh_gate $resistor_x [expr {$series_y - 0.36}]
    place ${prefix}_rhigh_gate $resistor_x [expr {$shunt_y - 0.36}]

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
    save ${prefix}_arm
    return $resistor_x
}

# tie a substrate ring to vss along the centre line x0 y0 x1 y1
proc ring {x0 y0 x1 y1} {
    foreach {layer width} {ptap 0.3 ptapc 0.15 m1 0.4} {
        rect [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y0 + $width}] $layer
        rect [expr {$x0 - $width}] [expr {$y1 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}] $layer
        rect [expr {$x0 - $width}] [expr {$y0 + $width}] [expr {$x0 + $width}] [expr {$y1 - $width}] $layer
        rect [expr {$x1 - $width}] [expr {$y0 + $width}] [expr {$x1 + $width}] [expr {$y1 - $width}] $layer
    }
}
