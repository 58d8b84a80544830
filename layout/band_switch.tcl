# runs in build/layout/band_switch and leaves band_switch.gds, the .mag files,
# straps.txt and density.txt there

set root [file dirname [file dirname [file normalize [info script]]]]
set device band_switch_npn
set count 3

# Rows 7.45 um apart leave a 2.0 um TopMetal1 tooth between two emitter plates
# and keep the pSD of neighbouring devices 0.34 um apart (pSD.b 0.31). At 7.0
# um the pSD overlapped, at 7.2 um it came 0.09 um apart.
set pitch 7.45

# DC currents in mA from the switch bench at fast_cold (2.625 V, band at vcc),
# which read 5.359 mA into the three bases. band_driver depends on neither iref
# nor the trim code.
set switch_current 5.36
set device_current [expr {$switch_current / $count}]

source $root/layout/drawing.tcl

# kit npn13G2, Nx = 10
# A .mag left by an earlier run would be loaded in place of a fresh cell.

file delete -force band_switch.mag $device.mag
exec $::env(PYTHON_EXE) $root/layout/kit_cells.py $device.gds $device npn13G2 Nx=10
gds readonly true
gds read $device.gds
load band_switch

# devices side by side, origin at each first emitter
# In device coordinates the emitter is a Metal2 strip from -0.925 -0.785 to
# 17.575 0.77, the collector a Metal1 strip from y 1.02 to 1.46 and the base a
# Metal1 strip from y -1.26 to -1.02. The footprint ends at x -3.35 and 20.0,
# and the device is symmetric about x 8.325.

set centre 8.325
proc mirror {x} { return [expr {2 * $::centre - $x}] }

for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i * $pitch}]
    box [um 0] [um $y] [um 0] [um $y]
    getcell $device child 0 0 parent [um 0] [um $y]
}

# emitter via stacks, Metal2 up to TopMetal2
# Cut areas sit 0.1 um inside the metal on either side, and TopVia1 0.4 um
# inside TopMetal1 (TV1.d). Metal3 to Metal5 keep to the emitter strip, because
# Magic counts the fringe of every plate in the stack to the substrate.

set stack_left -0.825
set stack_right 17.475
for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i * $pitch}]
    foreach cut {via2 via3 via4 via5} {
        rect $cut $stack_left [expr {$y - 0.685}] $stack_right [expr {$y + 0.67}]
    }
    foreach metal {metal3 metal4 metal5} {
        rect $metal -0.925 [expr {$y - 0.785}] 17.575 [expr {$y + 0.77}]
    }
    rect metal6 -1.225 [expr {$y - 1.085}] 17.875 [expr {$y + 1.07}]
    rect via6 -1.125 [expr {$y - 0.985}] 17.775 [expr {$y + 0.97}]
}

# sw plate on TopMetal2, line attached at the centre device
# The plate runs on east over the gnd strip on TopMetal1, so that the sw line
# lands over ground.

set strip_left 19.55
set strip_right 21.2
set plate_left -1.225
set plate_right $strip_right
set plate_bottom -1.6
set plate_top [expr {($count - 1) * $pitch + 1.6}]
set feed_y [expr {($count - 1) / 2 * $pitch}]
rect metal7 $plate_left $plate_bottom $plate_right $plate_top

# collector plates
# Each collector strip grows over the substrate ring into a plate, which
# reaches ground only through its own Via1 array below.

set via_bottom 2.3
set via_top 3.4
for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i * $pitch}]
    rect metal1 -0.925 [expr {$y + 1.02}] 17.575 [expr {$y + $via_top + 0.1}]
}

# ground vias

for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i * $pitch}]
    rect via1 -0.825 [expr {$y + $via_bottom}] 17.475 [expr {$y + $via_top}]
}

# ground bars and spines on Metal2
# The bars keep 1.4 um from their own emitter strip and 2.3 um from the next
# one, to limit the capacitance on sw. The last bar grows to carry the
# substrate tie, and the spines start at the first bar.

set left_spine {-5.0 -1.6}
set right_spine [list [mirror -1.6] [mirror -5.0]]
set bar_bottom [expr {$via_bottom - 0.1}]
set bar_top 4.4
set ground_bottom $bar_bottom
set ground_top [expr {($count - 1) * $pitch + $bar_top + 1.4}]
for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i * $pitch}]
    set top [expr {$i == $count - 1 ? $ground_top : $y + $bar_top}]
    rect metal2 [lindex $left_spine 0] [expr {$y + $bar_bottom}] [lindex $right_spine 1] $top
}
foreach spine [list $left_spine $right_spine] {
    rect metal2 [lindex $spine 0] $ground_bottom [lindex $spine 1] $ground_top
}

# substrate tie in the last bar

set tie_bottom [expr {$ground_top - 1.1}]
set tie_top [expr {$ground_top - 0.3}]
rect metal1 0 $tie_bottom 16.65 $tie_top
rect ptap 0 $tie_bottom 16.65 $tie_top
rect ptapc 0.2 [expr {$tie_bottom + 0.2}] 16.45 [expr {$tie_top - 0.2}]
rect via1 0.2 [expr {$tie_bottom + 0.2}] 16.45 [expr {$tie_top - 0.2}]

# ground stack on the right spine, Metal2 to Metal5
# The stack reaches within 0.28 um of the east ends of the emitter stacks, so
# the return climbs right beside the current coming down them. Stacking the
# bars as well adds 5.3 fF to sw for 0.2 pH less.

set stack_inner 17.85
set stack_outer [lindex $right_spine 1]
foreach metal {metal2 metal3 metal4 metal5} {
    rect $metal $stack_inner $ground_bottom $stack_outer $ground_top
}
foreach cut {via2 via3 via4} {
    rect $cut [expr {$stack_inner + 0.1}] [expr {$ground_bottom + 0.1}] [expr {$stack_outer - 0.1}] [expr {$ground_top - 0.1}]
}

# gnd strip on TopMetal1, with teeth between the rows
# The strip and the teeth keep 1.64 um (TM1.b) from the emitter plates. The
# teeth run beside the east end of the emitter plates, where the plate carries
# most of the switch current. Run along the whole rows they add 7.4 fF to sw
# and take nothing off the solved loop.

set tm1_space 1.64
set teeth_left 14.0
rect metal6 $strip_left $ground_bottom $strip_right $ground_top
rect via5 [expr {$strip_left + 0.4}] [expr {$ground_bottom + 0.4}] [expr {$strip_right - 0.4}] [expr {$ground_top - 0.4}]
for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i * $pitch}]
    set bottom [expr {$y + 1.07 + $tm1_space}]
    set top [expr {$i == $count - 1 ? $ground_top : $y + $pitch - 1.085 - $tm1_space}]
    rect metal6 $teeth_left $bottom $strip_left $top
}

# base straps on Metal1, ctl bus on Metal3
# Each base strip widens downward into a strap that runs out under the spines
# to a Via1 and Via2 stack at both ends. The ctl bus is mirror-symmetric about
# the device centre with its port on the axis, so each end of every strap
# carries half of its device current. The bus is on Metal3, away from the
# substrate, because capacitance from ctl to gnd adds to the off capacitance
# at sw.

set strap_bottom -2.2
set strap_top -1.02
set bus_width 1.8
set left_bus [list [expr {[lindex $left_spine 0] - 0.4 - $bus_width}] [expr {[lindex $left_spine 0] - 0.4}]]
set right_bus [list [mirror [lindex $left_bus 1]] [mirror [lindex $left_bus 0]]]
set bus_top [expr {($count - 1) * $pitch + $strap_top}]
set bus_bottom [expr {$strap_bottom - 0.4 - $bus_width}]
for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i * $pitch}]
    rect metal1 [lindex $left_bus 0] [expr {$y + $strap_bottom}] [lindex $right_bus 1] [expr {$y + $strap_top}]
    foreach bus [list $left_bus $right_bus] {
        lassign $bus left right
        rect metal2 $left [expr {$y + $strap_bottom}] $right [expr {$y + $strap_top}]
        foreach cut {via1 via2} {
            rect $cut [expr {$left + 0.1}] [expr {$y + $strap_bottom + 0.1}] [expr {$right - 0.1}] [expr {$y + $strap_top - 0.1}]
        }
    }
}
foreach bus [list $left_bus $right_bus] {
    rect metal3 [lindex $bus 0] $bus_bottom [lindex $bus 1] $bus_top
}
rect metal3 [lindex $left_bus 0] $bus_bottom [lindex $right_bus 1] [expr {$bus_bottom + $bus_width}]

# ports

box [um [expr {$centre - 1}]] [um [expr {$feed_y - 0.5}]] [um [expr {$centre + 1}]] [um [expr {$feed_y + 0.5}]]
label sw c metal7
port make 1
box [um [expr {$centre - 1}]] [um $bus_bottom] [um [expr {$centre + 1}]] [um [expr {$bus_bottom + $bus_width}]]
label ctl c metal3
port make 2
box [um $strip_left] [um [expr {$feed_y - 1}]] [um $strip_right] [um [expr {$feed_y + 1}]]
label gnd c metal6
port make 3

# write

save band_switch
load $device
save $device
load band_switch
gds write band_switch.gds

# strap list
# Rises follow the kit's typical stack: the emitter stack climbs from the middle
# of Metal2 to the middle of TopMetal2, a ground via from the middle of Metal1
# to the middle of Metal2, the ground stack from the middle of Metal2 to the
# middle of TopMetal1. The path runs from the landing of the sw line to the
# east end of the emitter plates. Plate lengths run from the feed row to each
# device's row, and the centre device takes the half height of its own TopVia2
# row. A ground bar runs from the device's centre to the ground stack.

set stack_rise 10.49
set via_rise 0.955
set ground_rise 5.19
set plate_width [expr {$plate_right - $plate_left}]
set plate_height [expr {$plate_top - $plate_bottom}]
set lead_length [expr {$strip_right - 0.4 - 17.875}]
set bar_length [expr {$stack_inner - $centre}]
set collector_length [expr {($via_bottom + $via_top) / 2 - (1.02 + 1.46) / 2}]
set out [open straps.txt w]
puts $out "# NAME LENGTH_UM WIDTH_UM LAYER"
puts $out "# via paths give their rise as LENGTH"
puts $out [format "switch_lead %.2f %.2f metal7" $lead_length $plate_height]
puts $out [format "switch_ground_stack %.2f %.2f via2" $ground_rise [expr {$ground_top - $ground_bottom}]]
for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i * $pitch}]
    set name q[expr {$i + 1}]
    set plate_length [expr {max(abs($feed_y - $y), 0.98)}]
    puts $out [format "switch.%s_plate %.2f %.2f metal7" $name $plate_length $plate_width]
    puts $out [format "switch.%s_stack %.2f %.2f via2" $name $stack_rise 18.3]
    puts $out [format "switch.%s_collector %.2f %.2f metal1" $name $collector_length 18.5]
    puts $out [format "switch.%s_ground_via %.3f %.2f via1" $name $via_rise 18.3]
    puts $out [format "switch.%s_ground_bar %.2f %.2f metal2" $name $bar_length [expr {$bar_top - $bar_bottom}]]
}
close $out

# current-density list
# Metal lines cut across the conductor, and via lines box the cuts of one path.
# Every collector and ground line carries the whole device current, and the
# spines, the ground stack and the gnd strip the whole switch current, since
# the split between the two spines depends on where the ground is taken.

set half [expr {$device_current / 2}]
set out [open density.txt w]
puts $out "# NAME CURRENT_MA LAYER X1 Y1 X2 Y2 \[PIECES\]"
proc path {name current layer x1 y1 x2 y2} {
    puts $::out [format "%s %.3f %s %.3f %.3f %.3f %.3f" $name $current $layer $x1 $y1 $x2 $y2]
}
set cut_left [expr {[lindex $left_spine 1] + 0.3}]
set cut_right [mirror $cut_left]
set bar_cut_right [expr {$stack_inner - 0.2}]
for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i * $pitch}]
    set name q[expr {$i + 1}]

    # base
    path ${name}_base_left $half metal1 $cut_left [expr {$y + $strap_bottom - 0.3}] $cut_left [expr {$y + $strap_top + 0.1}]
    path ${name}_base_right $half metal1 $cut_right [expr {$y + $strap_bottom - 0.3}] $cut_right [expr {$y + $strap_top + 0.1}]
    foreach side {left right} bus [list $left_bus $right_bus] {
        lassign $bus left right
        foreach cut {via1 via2} {
            path ${name}_feed_${side}_$cut $half $cut [expr {$left - 0.05}] [expr {$y + $strap_bottom - 0.05}] [expr {$right + 0.05}] [expr {$y + $strap_top + 0.05}]
        }
    }
    path ${name}_base_contacts $device_current contact -1.0 [expr {$y - 1.3}] 17.65 [expr {$y - 0.98}]

    # collector to ground
    path ${name}_collector_contacts $device_current contact -1.0 [expr {$y + 0.98}] 17.65 [expr {$y + 1.3}]
    set top [expr {$i == $count - 1 ? $ground_top : $y + $bar_top}]
    path ${name}_ground_via $device_current via1 -0.9 [expr {$y + $via_bottom - 0.05}] 17.55 [expr {$y + $via_top + 0.05}]
    path ${name}_bar_left $device_current metal2 $cut_left [expr {$y + $bar_bottom - 0.1}] $cut_left [expr {$top + 0.1}]
    path ${name}_bar_right $device_current metal2 $bar_cut_right [expr {$y + $bar_bottom - 0.1}] $bar_cut_right [expr {$top + 0.1}]

    # emitter stack to the sw plate
    path ${name}_emitter_via1 $device_current via1 -0.5 [expr {$y - 0.8}] 17.15 [expr {$y + 0.8}]
    foreach cut {via2 via3 via4 via5} {
        path ${name}_emitter_$cut $device_current $cut -0.9 [expr {$y - 0.8}] 17.55 [expr {$y + 0.8}]
    }
    path ${name}_emitter_via6 $device_current via6 -1.2 [expr {$y - 1.05}] 17.85 [expr {$y + 1.05}]
    if {$y != $feed_y} {
        set middle [expr {($y + $feed_y) / 2.0}]
        path ${name}_plate $device_current metal7 [expr {$plate_left - 0.3}] $middle [expr {$plate_right + 0.3}] $middle
    }
}

# ctl bus, from the port outward and up each side
set bus_cut [expr {($strap_bottom + $bus_bottom + $bus_width) / 2}]
path ctl_bar_left [expr {$switch_current / 2}] metal3 [expr {$centre - 6}] [expr {$bus_bottom - 0.3}] [expr {$centre - 6}] $bus_cut
path ctl_bar_right [expr {$switch_current / 2}] metal3 [expr {$centre + 6}] [expr {$bus_bottom - 0.3}] [expr {$centre + 6}] $bus_cut
for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i == 0 ? $bus_cut : ($i - 0.5) * $pitch}]
    set current [expr {($count - $i) * $half}]
    path ctl_left_$i $current metal3 [expr {[lindex $left_bus 0] - 0.3}] $y [expr {[lindex $left_bus 1] + 0.1}] $y
    path ctl_right_$i $current metal3 [expr {[lindex $right_bus 0] - 0.1}] $y [expr {[lindex $right_bus 1] + 0.3}] $y
}

# ground spines between the bars
for {set i 1} {$i < $count} {incr i} {
    set y [expr {($i - 1) * $pitch + ($bar_top + $pitch + $bar_bottom) / 2}]
    path spine_left_$i $switch_current metal2 [expr {[lindex $left_spine 0] - 0.1}] $y [expr {[lindex $left_spine 1] + 0.3}] $y
    path spine_right_$i $switch_current metal2 [expr {$stack_inner - 0.1}] $y [expr {$stack_outer + 0.1}] $y
}

# ground stack and gnd strip
foreach cut {via2 via3 via4} {
    path stack_$cut $switch_current $cut [expr {$stack_inner - 0.05}] [expr {$ground_bottom - 0.05}] [expr {$stack_outer + 0.05}] [expr {$ground_top + 0.05}]
}
path strip_via5 $switch_current via5 [expr {$strip_left - 0.05}] [expr {$ground_bottom - 0.05}] [expr {$strip_right + 0.05}] [expr {$ground_top + 0.05}]
set strip_cut [expr {$feed_y + 1.5}]
path strip $switch_current metal6 [expr {$strip_left - 0.3}] $strip_cut [expr {$strip_right + 0.3}] $strip_cut
close $out

quit -noprompt
