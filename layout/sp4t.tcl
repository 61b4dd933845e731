# SP4T switch layout

# load the shared drawing procedures and the arm
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] arm.tcl]

# delete saved cells first, since load would reuse them
foreach stale [glob -nocomplain sp4t.mag sp4t_*.mag] {file delete $stale}

# build one arm: 30 um series and 20 um shunt devices, 3 um gate resistors
set resistor_x [arm sp4t 12 8 3]

# draw C1 and the port bleed
device sp4t_rhigh_bleed rhigh {w 0.5 l 31 bar 0 guard 0 vias 0}
set cap_side 7.7
device sp4t_cmim cap_cmim [list w $cap_side l $cap_side]
set cap_x 12.0
set cap_y 10.2

# place the four arms alike around the hub
load sp4t
set angles {0 90 180 270}
foreach angle $angles {place sp4t_arm 0 0 $angle}

# cover the hub on TopMetal1 and TopMetal2
rect -5.9 -5.9 5.9 5.9 m6
rect -1.0 -1.0 1.0 1.0 via6

# tie a substrate ring to vss
ring -$ring -$ring $ring $ring

# place C1 in the north-east corner, bottom plate to the ring
place sp4t_cmim $cap_x $cap_y
rect $cap_x [expr {$cap_y - 1.0}] [expr {$ring + 0.4}] [expr {$cap_y + 1.0}] m5
rect [expr {$ring - 0.3}] [expr {$cap_y - 0.9}] [expr {$ring + 0.3}] [expr {$cap_y + 0.9}] via1 via2 via3 via4

# run the bleed resistor along the north side, west end to the ring
place sp4t_rhigh_bleed 0 17.0 90
rect -16.0 16.8 -15.55 [expr {$ring + 0.4}] m1

# carry the port on TopMetal2 from C1's top plate to the bleed resistor's east end
# The 2 um pad stops 0.3 um short of the ring's Metal1, past the 0.22 um that
# rule M1.e asks beside a line wider than 0.3 um.
set pad_top [expr {$ring - 0.4 - 0.3}]
set pad_bottom [expr {$pad_top - 2.0}]
rect [expr {$cap_x - 2.0}] [expr {$cap_y - 2.0}] [expr {$cap_x + 2.0}] [expr {$cap_y + 2.0}] via6
rect 15.5 $pad_bottom 17.5 $pad_top m1 m2 via1 via2 via3 via4 via5
rect 15.18 [expr {$pad_bottom - 0.32}] 17.82 [expr {$pad_top + 0.32}] m6
rect 15.5 $pad_bottom 17.5 $pad_top via6
rect $cap_x $cap_y [expr {$cap_x + 2.0}] $pad_top m7
rect $cap_x $pad_bottom 17.5 $pad_top m7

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
