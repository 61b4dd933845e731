# Drawing procedures shared by the cell scripts

# paint one rectangle in um on each layer given
proc rect {x1 y1 x2 y2 args} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    foreach layer $args {paint $layer}
}

# draw one kit device into a cell of its own
proc device {name kind settings} {
    load $name
    box 0 0 0 0
    set params [sg13g2::${kind}_defaults]
    dict for {key value} $settings {dict set params $key $value}
    sg13g2::${kind}_draw $params
    save $name
}

# place a cell with its origin at x y (um), turned clockwise by angle
proc place {name x y {angle 0}} {
    box 0 0 0 0
    getcell $name $angle child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# map arm coordinates to the top cell for an arm turned by angle
proc turn {angle x y} {
    switch $angle {
        0   {return [list $x $y]}
        90  {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
    }
}

# label a port on metal at x y (um)
proc pin {name x y layer} {
    rect [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

# read a size from the environment that mk/layout.mk sets
# A run without one stops, because a default would draw a cell that its
# schematic does not hold.
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "[file rootname [file tail [info script]]]: $name is not set; draw the cell with make layout"
        exit 1
    }
    return $::env($name)
}
