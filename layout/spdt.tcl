# SPDT switch layout

# load the shared drawing procedures and the arm
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] arm.tcl]

# read the sizes
set series_fingers [setting SPDT_SERIES_FINGERS]
set shunt_fingers [setting SPDT_SHUNT_FINGERS]
set gate_length [setting SPDT_GATE_RESISTOR_UM]
set bleed_length [setting SPDT_BLEED_UM]
set cap_side [setting SPDT_CAP_UM]
puts "spdt: series $series_fingers and shunt $shunt_fingers fingers of 2.5 um, C1 $cap_side um, bleed $bleed_length um"

# delete saved cells first, since load would reuse them
foreach stale [glob -nocomplain spdt.mag spdt_*.mag] {file delete $stale}

# build one arm
set resistor_x [arm spdt $series_fingers $shunt_fingers $gate_length]

# draw C1 and the port bleed
device spdt_rhigh_bleed rhigh [list w 0.5 l $bleed_length bar 0 guard 0 vias 0]
device spdt_cmim cap_cmim [list w $cap_side l $cap_side]

# set the floor plan: throw 0 north, throw 1 south, C1 and the bleed west
set bar_half [expr {$pitch * $series_fingers / 2.0 + 0.1}]
set east [expr {$resistor_x + 2.8}]
set cap_x -11.0
set bleed_x -17.0
set bleed_end [expr {$bleed_length / 2.0}]

# place throw 0's arm and its mirror image about the hub
load spdt
place spdt_arm 0 0
place spdt_arm 0 0 v

# join the two hub bars on TopMetal1 and TopMetal2
# The hub reaches past the bars, so that TopMetal1 encloses their TopVia1 by
# the 0.42 um of rule TV1.d.
set hub_half [expr {$bar_half + 0.2}]
rect -$hub_half [expr {-$hub_bar - 1.5}] $hub_half [expr {$hub_bar + 1.5}] m6
rect -1.0 -1.0 1.0 1.0 via6

# tie a substrate ring to vss
ring -$ring -$ring $east $ring

# place C1 west of the hub, bottom plate to the ring
place spdt_cmim $cap_x 0
rect [expr {-$ring - 0.4}] -1.0 $cap_x 1.0 m5
rect [expr {-$ring - 0.3}] -0.9 [expr {-$ring + 0.3}] 0.9 via1 via2 via3 via4

# run the bleed resistor along the west side, south end to the ring
place spdt_rhigh_bleed $bleed_x 0
rect [expr {-$ring - 0.4}] [expr {-$bleed_end - 0.5}] [expr {$bleed_x + 0.2}] [expr {-$bleed_end - 0.05}] m1

# carry the port on TopMetal2 from C1's top plate to the bleed resistor's north end
# The 2 um pad stops 0.3 um short of the ring's Metal1, past the 0.22 um that
# rule M1.e asks beside a line wider than 0.3 um.
rect [expr {$cap_x - 2.0}] -2.0 [expr {$cap_x + 2.0}] 2.0 via6
set top [expr {$bleed_end + 2.0}]
set pad_west [expr {-$ring + 0.4 + 0.3}]
set pad_east [expr {$pad_west + 2.0}]
rect $pad_west $bleed_end $pad_east $top m1 m2 via1 via2 via3 via4 via5
rect [expr {$pad_west - 0.32}] [expr {$bleed_end - 0.32}] [expr {$pad_east + 0.32}] [expr {$top + 0.32}] m6
rect $pad_west $bleed_end $pad_east $top via6
rect [expr {$cap_x - 1.0}] 0 [expr {$cap_x + 1.0}] $top m7
rect $pad_west $bleed_end [expr {$cap_x + 1.0}] $top m7

# label every port in the top cell
pin hub 0 0 m7
pin port $cap_x 0 m7
pin vss 0 $ring m1
foreach index {0 1} side {1 -1} {
    pin t$index 0 [expr {$side * ($throw_bar + 0.9)}] m7
    pin on$index $resistor_x [expr {$side * ($series_y - 2.14)}] m1
    pin off$index $resistor_x [expr {$side * ($shunt_y - 2.14)}] m1
}

# write the GDS
save spdt
gds write spdt
quit -noprompt
