# Trim bank layout

# load the size reader
# The script keeps its own rect, which takes the layer first, so it is
# defined after the shared procedures.
source [file join [file dirname [info script]] draw.tcl]

# read the bank size
set cell [setting BANK_CELL]
set side [setting BANK_UNIT_UM]
set fingers [setting BANK_FINGERS]
puts "trim bank: cell $cell, cap_cmim $side x $side um, switch $fingers fingers of 4 um"
if {$fingers % 2 != 0} {
    error "BANK_FINGERS must be even so that every switch ends on a vss stripe"
}

# draw one rectangle in um
proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# draw one via cut with metal pads on both sides
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stack vias between two metal levels
proc stack {from to x y} {
    set names {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    for {set i [expr {$from - 1}]} {$i < $to - 1} {incr i} {
        via [lindex $cuts $i] [lindex $names $i] [lindex $names [expr {$i + 1}]] $x $y
    }
}

# label a net on metal, as a port unless it is internal
proc pin {name layer x0 y0 x1 y1 {port 1}} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    if {$port} {
        port make
    }
}

# draw one kit device into its own cell
proc device {name kind params} {
    load $name
    box 0 0 0 0
    set values [sg13g2::${kind}_defaults]
    foreach {key value} $params {
        dict set values $key $value
    }
    sg13g2::${kind}_draw $values
    save $name
}

# place a cell with its origin at x y
proc place {name x y} {
    box 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}

# start from empty cells, because load reads any view left by an earlier run
foreach name [list $cell ${cell}_cap ${cell}_switch ${cell}_rhigh ${cell}_invn ${cell}_invp] {
    file delete -force $name.mag
}

# generate the device cells
set device_options {doports 0 viasrc 0 viadrn 0 viagate 0}
device ${cell}_cap cap_cmim [list w $side l $side]
device ${cell}_switch sg13_lv_nmos [concat [list w 4 l 0.13 nf $fingers topc 1 botc 0] $device_options]
# Draw rhigh without its guard ring, because finish_gds.py copies the whole
# pSD of the cell onto nSD and EXTBlock, ring included. The ring of the bank
# taps the substrate instead.
device ${cell}_rhigh rhigh {w 0.5 l 40 bar 0 guard 0 doports 0}
device ${cell}_invn sg13_lv_nmos [concat {w 0.3 l 0.5 nf 1 topc 1 botc 0} $device_options]
device ${cell}_invp sg13_lv_pmos [concat {w 0.3 l 0.5 nf 1 topc 0 botc 1} $device_options]

load $cell
snap internal

# set the floorplan
set half_switch [expr {$fingers * 0.255 + 0.13}]
set pitch [expr {2 * $half_switch + 4.8}]
set gate_x [expr {-$half_switch - 1.6}]
set source_drop_x [expr {-$half_switch - 0.3}]
set stack_x [expr {$half_switch + 0.7}]
set bias_x [expr {$stack_x + 1.0}]
set plate [expr {$side / 2.0 + 0.6}]
set mimcc [expr {$side / 2.0 - 0.2}]
set switch_y 39.0
set bias_y 19.95
set cap_y [expr {$switch_y + 3.0 + $plate}]
set drain_bar_y [expr {$switch_y + 1.15}]
set source_bar_y [expr {$switch_y - 1.45}]
set gate_pad_y [expr {$switch_y + 2.2}]
set vss_y -12.0
set ring_top [expr {$cap_y + $plate + 1.5}]

# set the bus tracks
set buses {b0 b1 b2 b0_n b1_n b2_n}
set track_y {}
foreach bus $buses {
    lappend track_y [expr {-3.5 - 1.4 * [llength $track_y]}]
}
proc track {bus} {
    return [lindex $::track_y [lsearch $::buses $bus]]
}

# interleave the 4, 2 and 1 groups about the centre between dummies
set columns {dummy b2 b1 b2 b0 b2 b1 b2 dummy}
set column_count [llength $columns]
set last_x [expr {($column_count - 1) * $pitch}]
set inverter_x [expr {$last_x + $bias_x + 4.0}]
set left [expr {$gate_x - 1.5}]
set right [expr {$inverter_x + 2 * 3.0 + 3.0}]

# place one unit per column
for {set column 0} {$column < $column_count} {incr column} {
    set bit [lindex $columns $column]
    set x [expr {$column * $pitch}]
    place ${cell}_cap $x $cap_y
    place ${cell}_switch $x $switch_y
    place ${cell}_rhigh [expr {$x + $bias_x}] $bias_y

    # strap the gates along the top contacts
    rect metal1 [expr {$x + $gate_x - 0.3}] [expr {$switch_y + 2.045}] [expr {$x + $half_switch - 0.255}] [expr {$switch_y + 2.305}]
    rect metal1 [expr {$x + $gate_x - 0.3}] [expr {$gate_pad_y - 0.3}] [expr {$x + $gate_x + 0.3}] [expr {$gate_pad_y + 0.3}]

    # strap drain and source stripes on metal2
    rect metal2 [expr {$x - $half_switch + 0.38}] [expr {$drain_bar_y - 0.25}] [expr {$x + $bias_x + 0.3}] [expr {$drain_bar_y + 0.25}]
    rect metal2 [expr {$x + $source_drop_x - 0.2}] [expr {$source_bar_y - 0.25}] [expr {$x + $half_switch}] [expr {$source_bar_y + 0.25}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set stripe_x [expr {$x - $fingers * 0.255 + 0.51 * $j}]
        if {$j % 2} {
            rect via1 [expr {$stripe_x - 0.1}] [expr {$drain_bar_y - 0.1}] [expr {$stripe_x + 0.1}] [expr {$drain_bar_y + 0.1}]
        } else {
            rect via1 [expr {$stripe_x - 0.1}] [expr {$source_bar_y - 0.1}] [expr {$stripe_x + 0.1}] [expr {$source_bar_y + 0.1}]
        }
    }

    # join drain, plate and bias resistor
    stack 2 5 [expr {$x + $stack_x}] $drain_bar_y
    rect metal5 [expr {$x + $plate - 0.6}] [expr {$drain_bar_y - 0.3}] [expr {$x + $stack_x + 0.5}] [expr {$cap_y - $plate + 0.6}]
    rect metal2 [expr {$x + $bias_x - 0.3}] [expr {$bias_y + 20.0}] [expr {$x + $bias_x + 0.3}] [expr {$drain_bar_y + 0.25}]

    # take the source to the vss rail
    rect metal2 [expr {$x + $source_drop_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$x + $source_drop_x + 0.2}] [expr {$source_bar_y + 0.25}]
    via via1 metal1 metal2 [expr {$x + $source_drop_x}] $vss_y

    # bring the far resistor end out on metal3
    set low_end [expr {$bias_y - 20.24}]
    rect metal2 [expr {$x + $bias_x - 0.3}] [expr {$low_end - 0.3}] [expr {$x + $bias_x + 0.3}] [expr {$low_end + 0.3}]
    via via2 metal2 metal3 [expr {$x + $bias_x}] $low_end

    if {$bit eq "dummy"} {
        # short every terminal of a dummy to vss
        rect metal2 [expr {$x + $gate_x - 0.3}] [expr {$gate_pad_y - 0.3}] [expr {$x + $source_drop_x + 0.2}] [expr {$gate_pad_y + 0.3}]
        rect metal2 [expr {$x + $source_drop_x - 0.2}] [expr {$source_bar_y}] [expr {$x + $source_drop_x + 0.2}] [expr {$gate_pad_y + 0.3}]
        rect metal2 [expr {$x + $source_drop_x}] [expr {$drain_bar_y - 0.25}] [expr {$x - $half_switch + 0.5}] [expr {$drain_bar_y + 0.25}]
        via via1 metal1 metal2 [expr {$x + $gate_x}] $gate_pad_y
        rect metal3 [expr {$x + $bias_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$x + $bias_x + 0.2}] $low_end
        stack 1 3 [expr {$x + $bias_x}] $vss_y
        set via_y [expr {$drain_bar_y + 1.2}]
        rect metal6 [expr {$x - $mimcc}] [expr {$via_y - 0.85}] [expr {$x + $stack_x + 0.9}] [expr {$cap_y + $mimcc}]
        rect via5 [expr {$x + $stack_x - 0.31}] [expr {$via_y - 0.31}] [expr {$x + $stack_x + 0.31}] [expr {$via_y + 0.31}]
        continue
    }

    # drop the gate and the resistor end to their bus
    stack 1 3 [expr {$x + $gate_x}] $gate_pad_y
    set gate_bus [track $bit]
    rect metal3 [expr {$x + $gate_x - 0.2}] [expr {$gate_bus - 0.2}] [expr {$x + $gate_x + 0.2}] $gate_pad_y
    via via3 metal3 metal4 [expr {$x + $gate_x}] $gate_bus
    set bias_bus [track ${bit}_n]
    rect metal3 [expr {$x + $bias_x - 0.2}] [expr {$bias_bus - 0.2}] [expr {$x + $bias_x + 0.2}] $low_end
    via via3 metal3 metal4 [expr {$x + $bias_x}] $bias_bus
}

# run the tap on TopMetal1 over every active plate
set first_x $pitch
set tap_left [expr {$first_x - $mimcc}]
set tap_right [expr {($column_count - 2) * $pitch + $mimcc}]
rect metal6 $tap_left [expr {$cap_y - $mimcc}] $tap_right [expr {$cap_y + $mimcc}]
pin tap metal6 $tap_left [expr {$cap_y - $mimcc}] $tap_right [expr {$cap_y + $mimcc}]

# draw the bias inverters
set n_y 1.0
set p_y 4.5
set inverter_vss_y [expr {$n_y - 1.0}]
set vdd_y [expr {$p_y + 1.3}]
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$inverter_x + 3.0 * $k}]
    place ${cell}_invn $x $n_y
    place ${cell}_invp $x $p_y

    # join the gates and drop them to the bit bus
    rect metal1 [expr {$x - 0.13}] [expr {$n_y + 0.195}] [expr {$x + 0.13}] [expr {$p_y - 0.195}]
    set mid_y [expr {($n_y + $p_y) / 2.0}]
    stack 1 3 $x $mid_y
    rect metal3 [expr {$x - 0.2}] [expr {[track b$k] - 0.2}] [expr {$x + 0.2}] $mid_y
    via via3 metal3 metal4 $x [track b$k]

    # tie the sources to the rails
    rect metal1 [expr {$x - 0.57}] [expr {$inverter_vss_y}] [expr {$x - 0.31}] [expr {$n_y - 0.015}]
    rect metal1 [expr {$x - 0.57}] [expr {$p_y + 0.015}] [expr {$x - 0.31}] [expr {$vdd_y}]

    # join the drains and drop the output to its bus
    rect metal1 [expr {$x + 0.31}] [expr {$n_y - 0.6}] [expr {$x + 0.57}] [expr {$n_y - 0.015}]
    rect metal1 [expr {$x + 0.31}] [expr {$n_y - 0.6}] [expr {$x + 1.3}] [expr {$n_y - 0.35}]
    rect metal1 [expr {$x + 0.31}] [expr {$p_y + 0.015}] [expr {$x + 0.57}] [expr {$p_y + 0.6}]
    rect metal1 [expr {$x + 0.31}] [expr {$p_y + 0.35}] [expr {$x + 1.3}] [expr {$p_y + 0.6}]
    rect metal1 [expr {$x + 0.9}] [expr {$n_y - 0.6}] [expr {$x + 1.3}] [expr {$p_y + 0.6}]
    stack 1 3 [expr {$x + 1.1}] $mid_y
    rect metal3 [expr {$x + 0.9}] [expr {[track b${k}_n] - 0.2}] [expr {$x + 1.3}] $mid_y
    via via3 metal3 metal4 [expr {$x + 1.1}] [track b${k}_n]
}

# tie the n-well to vdd
set well_left [expr {$inverter_x - 1.3}]
set well_right [expr {$inverter_x + 6.0 + 1.8}]
rect nwell $well_left [expr {$p_y - 0.9}] $well_right [expr {$vdd_y + 0.9}]
rect nsubdiff [expr {$well_left + 0.4}] [expr {$vdd_y - 0.1}] [expr {$well_right - 0.4}] [expr {$vdd_y + 0.5}]
rect nsubdiffcont [expr {$well_left + 0.55}] [expr {$vdd_y + 0.05}] [expr {$well_right - 0.55}] [expr {$vdd_y + 0.35}]
rect metal1 [expr {$inverter_x - 0.8}] [expr {$vdd_y - 0.1}] [expr {$well_right - 0.4}] [expr {$vdd_y + 0.5}]
pin vdd metal1 [expr {$inverter_x - 0.8}] [expr {$vdd_y - 0.1}] [expr {$well_right - 0.4}] [expr {$vdd_y + 0.5}]

# run the inverter vss rail to the ring
rect metal1 [expr {$inverter_x - 0.8}] [expr {$inverter_vss_y - 0.2}] [expr {$right + 0.7}] [expr {$inverter_vss_y + 0.2}]

# run the bus tracks on metal4
# The idle bench probes b0_n, b1_n and b2_n inside every bank by these names,
# so they are labelled although they are no ports.
foreach bus $buses {
    set y [track $bus]
    rect metal4 $left [expr {$y - 0.3}] [expr {$inverter_x + 7.5}] [expr {$y + 0.3}]
    pin $bus metal4 $left [expr {$y - 0.3}] [expr {$left + 1.0}] [expr {$y + 0.3}] [expr {![string match *_n $bus]}]
}

# close the substrate ring to vss
set bottom [expr {$vss_y - 0.3}]
rect metal1 [expr {$left - 1.0}] [expr {$bottom - 0.4}] [expr {$right + 1.0}] [expr {$vss_y + 0.3}]
foreach {x0 y0 x1 y1} [list \
        [expr {$left - 1.0}] [expr {$bottom - 0.4}] [expr {$right + 1.0}] $bottom \
        [expr {$left - 1.0}] $ring_top [expr {$right + 1.0}] [expr {$ring_top + 0.4}] \
        [expr {$left - 1.0}] [expr {$bottom - 0.4}] [expr {$left - 0.6}] [expr {$ring_top + 0.4}] \
        [expr {$right + 0.6}] [expr {$bottom - 0.4}] [expr {$right + 1.0}] [expr {$ring_top + 0.4}]] {
    rect psubdiff [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    rect psubdiffcont $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}
pin vss metal1 [expr {$left - 1.0}] [expr {$bottom - 0.4}] [expr {$left + 2.0}] $bottom

# write the cell
select top cell
lassign [box values] x0 y0 x1 y1
puts "trim bank: $cell is [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um"
save $cell
gds write $cell.gds
quit -noprompt
