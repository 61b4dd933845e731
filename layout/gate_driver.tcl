# Gate driver layout

# load the shared drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# read the device sizes
set cell [setting GATE_DRIVER_CELL]
set length [setting GATE_DRIVER_L_UM]
set sizes {}
foreach device {MP1 MN1 MP2 MN2} {
    set width [setting GATE_DRIVER_${device}_W_UM]
    set fingers [setting GATE_DRIVER_${device}_FINGERS]
    dict set sizes $device [list [expr {double($width) / $fingers}] $fingers]
    puts "gate driver: $cell $device $width um in $fingers fingers, l $length um"
}

# delete saved cells first, since load would reuse them
# Name each one, since both driver sizes are drawn into the same folder.
foreach part {"" _mn1 _mp1 _mn2 _mp2} {
    file delete -force $cell$part.mag
}

# draw the devices, gate contacts facing the gap between n and p
set options {doports 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1}
foreach {device kind contacts} {MP1 sg13_lv_pmos {topc 0 botc 1} MN1 sg13_lv_nmos {topc 1 botc 0}
                                MP2 sg13_lv_pmos {topc 0 botc 1} MN2 sg13_lv_nmos {topc 1 botc 0}} {
    lassign [dict get $sizes $device] width fingers
    device ${cell}_[string tolower $device] $kind [dict merge $options $contacts \
        [list w $width l $length nf $fingers]]
}

# measure where the generator put a layer inside a device cell
proc extent {device layer} {
    load ${::cell}_[string tolower $device]
    box values -100 -100 100 100
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# read each device's contact stripes and gate contact
# Stripe k of nf + 1 runs source, drain, source, so even stripes go to the
# rail and odd ones to the output.
proc stripes {device} {
    set layer [expr {[string match MP* $device] ? "pdiffc" : "ndiffc"}]
    lassign [extent $device $layer] x0 y0 x1 y1
    set fingers [lindex [dict get $::sizes $device] 1]
    set pitch [expr {($x1 - $x0 - 0.16) / $fingers}]
    set centres {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend centres [expr {$x0 + 0.08 + $k * $pitch}]
    }
    return [list $centres $y0 $y1]
}
foreach device {MP1 MN1 MP2 MN2} {
    dict set layout $device stripes [stripes $device]
    dict set layout $device gate [extent $device polycont]
    load ${cell}_[string tolower $device]
    select top cell
    dict set layout $device bounds [box values]
}

# set the floor plan: one column per inverter, n below and p above a gate gap
# The columns sit 0.56 um apart at the devices' outlines, and no closer than
# 2.5 um centre to centre.
proc reach {devices side} {
    set found 0
    foreach device $devices {
        lassign [dict get $::layout $device bounds] x0 y0 x1 y1
        set found [expr {max($found, $side eq "left" ? -$x0 : $x1)}]
    }
    return $found
}
set gap 0.6
set first_right [reach {MN1 MP1} right]
set second_left [reach {MN2 MP2} left]
set columns [list 0.0 [expr {max(2.5, $first_right + $second_left + 0.56)}]]
set rail_clearance 0.7

# put the via to the second gate 0.65 um short of the second inverter's first drain
set second_drains {}
foreach device {MN2 MP2} {
    set centres [lindex [dict get $layout $device stripes] 0]
    for {set k 1} {$k < [llength $centres]} {incr k 2} {lappend second_drains [lindex $centres $k]}
}
set via_x [expr {[lindex $columns 1] + [tcl::mathfunc::min {*}$second_drains] - 0.65}]

# run the rails 0.23 um past the outer devices and at least 1.2 um past each column
set left [expr {[lindex $columns 0] - max(1.2, [reach {MN1 MP1} left] + 0.23)}]
set right [expr {[lindex $columns 1] + max(1.2, [reach {MN2 MP2} right] + 0.23)}]

# set each device's origin, its gate contact at the edge of the gap
set vss_y 0
set vdd_y 0
foreach {device column} {MN1 0 MP1 0 MN2 1 MP2 1} {
    lassign [dict get $layout $device gate] gx0 gy0 gx1 gy1
    lassign [dict get $layout $device stripes] centres sy0 sy1
    set x [lindex $columns $column]
    if {[string match MN* $device]} {
        set y [expr {-$gap - $gy1}]
        set vss_y [expr {min($vss_y, $y + $sy0 - $rail_clearance)}]
    } else {
        set y [expr {$gap - $gy0}]
        set vdd_y [expr {max($vdd_y, $y + $sy1 + $rail_clearance)}]
    }
    dict set layout $device origin [list $x $y]
}

# place the devices in the top cell
load $cell
foreach device {MN1 MP1 MN2 MP2} {
    place ${cell}_[string tolower $device] {*}[dict get $layout $device origin]
}

# return a device's stripe centres, stripe ends and gate contact in the top cell
proc placed {device} {
    lassign [dict get $::layout $device origin] x y
    lassign [dict get $::layout $device stripes] centres y0 y1
    lassign [dict get $::layout $device gate] gx0 gy0 gx1 gy1
    set moved {}
    foreach centre $centres {lappend moved [expr {$x + $centre}]}
    return [list $moved [expr {$y + $y0}] [expr {$y + $y1}] \
        [expr {$x + $gx0}] [expr {$y + $gy0}] [expr {$x + $gx1}] [expr {$y + $gy1}]]
}

# wire each inverter
foreach {n p} {MN1 MP1 MN2 MP2} column $columns {
    lassign [placed $n] n_centres n_y0 n_y1 ngx0 ngy0 ngx1 ngy1
    lassign [placed $p] p_centres p_y0 p_y1 pgx0 pgy0 pgx1 pgy1

    # join both gate contacts across the gap
    rect [expr {$ngx0 - 0.05}] $ngy0 [expr {$ngx1 + 0.05}] $ngy1 m1
    rect [expr {$pgx0 - 0.05}] $pgy0 [expr {$pgx1 + 0.05}] $pgy1 m1
    rect [expr {$column - 0.13}] $ngy0 [expr {$column + 0.13}] $pgy1 m1

    # run the sources to the rails and drop a via on every drain
    set drains {}
    set middles {}
    foreach {centres y0 y1 rail} [list $n_centres $n_y0 $n_y1 $vss_y $p_centres $p_y0 $p_y1 $vdd_y] {
        set middle [expr {($y0 + $y1) / 2.0}]
        lappend middles $middle
        for {set k 0} {$k < [llength $centres]} {incr k} {
            set x [lindex $centres $k]
            if {$k % 2} {
                rect [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}] via1
                lappend drains $x
            } else {
                rect [expr {$x - 0.13}] [expr {min($y0, $rail)}] [expr {$x + 0.13}] [expr {max($y1, $rail)}] m1
            }
        }
    }

    # strap the drains of n and p on Metal2
    set drains [lsort -real $drains]
    lassign $middles n_middle p_middle
    rect [expr {[lindex $drains 0] - 0.15}] [expr {$n_middle - 0.15}] \
        [expr {[lindex $drains end] + 0.15}] [expr {$p_middle + 0.15}] m2
    dict set layout $n output [list [lindex $drains 0] [lindex $drains end]]
}

# carry off from the first output to the second gate
lassign [dict get $layout MN1 output] off_x0 off_x1
rect [expr {$off_x0 - 0.15}] -0.15 [expr {$via_x + 0.15}] 0.15 m2
rect [expr {$via_x - 0.15}] -0.15 [lindex $columns 1] 0.15 m1
rect [expr {$via_x - 0.1}] -0.1 [expr {$via_x + 0.1}] 0.1 via1

# tie the substrate to vss along the bottom rail
rect [expr {$left - 0.1}] [expr {$vss_y - 0.4}] [expr {$right + 0.1}] [expr {$vss_y + 0.1}] psubdiff
rect $left [expr {$vss_y - 0.3}] $right $vss_y psubdiffcont
rect [expr {$left - 0.05}] [expr {$vss_y - 0.35}] [expr {$right + 0.05}] [expr {$vss_y + 0.05}] m1

# tie the n-well to vdd along the top rail
rect [expr {$left - 0.6}] 0 [expr {$right + 0.6}] [expr {$vdd_y + 0.9}] nwell
rect [expr {$left - 0.1}] [expr {$vdd_y - 0.1}] [expr {$right + 0.1}] [expr {$vdd_y + 0.4}] nsubdiff
rect $left $vdd_y $right [expr {$vdd_y + 0.3}] nsubdiffcont
rect [expr {$left - 0.05}] [expr {$vdd_y - 0.05}] [expr {$right + 0.05}] [expr {$vdd_y + 0.35}] m1

# label every port in the top cell
pin in [lindex $columns 0] 0 m1
pin off [expr {$via_x - 0.4}] 0 m2
pin on [lindex [dict get $layout MN2 output] 0] 0 m2
pin vdd [expr {($left + $right) / 2.0}] [expr {$vdd_y + 0.15}] m1
pin vss [expr {($left + $right) / 2.0}] [expr {$vss_y - 0.15}] m1

# write the GDS
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "gate driver: %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
save $cell
gds write $cell
quit -noprompt
