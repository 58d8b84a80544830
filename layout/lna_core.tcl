# runs in build/layout/lna_core and leaves lna_core.gds, the .mag files and straps.txt there

set root [file dirname [file dirname [file normalize [info script]]]]

source $root/layout/drawing.tcl

# DC currents in mA for the density table, 5% over a schematic run at fast_cold,
# 2.625 V, code 7, iref 110 uA and band 1: stage 1 8.01, stage 2 10.62, mirrors
# 1.48 and 0.96, dividers 0.72 and 1.29 mA
set stage1 8.4
set stage2 11.2
set mirror1 1.6
set mirror2 1.0
set divider1 0.8
set divider2 1.4
set supply [expr {$stage1 + $stage2 + $divider1 + $divider2}]
set feed_left [expr {$stage1 + $divider1 + $divider2}]
set crossings {}

# one line of the density table: a cut line across a metal, or a box of cuts
proc crossing {name current layer x1 y1 x2 y2 {pieces 1}} {
    lappend ::crossings [list $name $current $layer $x1 $y1 $x2 $y2 $pieces]
}

# via stack filling a rectangle
# Metal1 to Metal5 overhang the cuts by 0.1 um, TopMetal1 and TopMetal2 by
# 0.5 um (TV1.d, TV2.c).
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level >= 6 ? 0.5 : 0.1}]
        rect metal$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        if {$level < $high} {
            rect via$level $x1 $y1 $x2 $y2
        }
    }
}

# signal riser centred at x y
# Pads stay small up to Metal5 to keep the capacitance of the stack low. Only
# TopVia2 needs pads of 2.9 um.
proc riser {x y low high} {
    set sizes {0 0.6 0.6 0.6 0.6 0.8 1.9}
    for {set level $low} {$level <= $high} {incr level} {
        if {$level >= 6} {
            set half 1.45
        } else {
            set below [expr {$level > $low ? [lindex $sizes [expr {$level - 1}]] : 0}]
            set above [expr {$level < $high ? [lindex $sizes $level] : 0}]
            set half [expr {max($below, $above) / 2.0 + 0.1}]
        }
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $high} {
            set cut [expr {[lindex $sizes $level] / 2.0}]
            rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }
}

# single cut per level, 0.5 um pads for the Metal2 minimum area
proc cut {x y low high} {
    stack [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $low $high
}

proc device {cell name x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# Magic's generator stops cap_cmim at 30 um, the kit at 5625 um2 (MIM.g).
proc mim {name side x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $side l $side lmax 75 wmax 75
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# kit cells
# A .mag left by an earlier run would be loaded in place of a fresh cell.
# RF1 is drawn 0.655 um long because 0.654 um falls off the 5 nm grid; LVS
# takes it within its 1%.

foreach old [glob -nocomplain *.mag *.gds] {
    file delete -force $old
}
set kit_cells {
    lna_core_npn5 npn13G2 {Nx=5}
    lna_core_npn10 npn13G2 {Nx=10}
    lna_core_npn1 npn13G2 {Nx=1}
    lna_core_r1 rppd {w=0.5e-6 l=3.62e-6}
    lna_core_r2 rppd {w=0.5e-6 l=1.675e-6}
    lna_core_rc rppd {w=0.5e-6 l=19.19e-6}
    lna_core_rt1 rppd {w=2e-6 l=5.7e-6}
    lna_core_rb1 rppd {w=2e-6 l=24.375e-6}
    lna_core_rt2 rppd {w=2e-6 l=3.06e-6}
    lna_core_rb2 rppd {w=2e-6 l=13.47e-6}
    lna_core_rl rppd {w=20e-6 l=0.5e-6}
    lna_core_rf1 rppd {w=16e-6 l=0.655e-6}
    lna_core_rf2 rppd {w=30e-6 l=0.77e-6}
}
gds readonly true
foreach {cell pcell params} $kit_cells {
    exec $::env(PYTHON_EXE) $root/layout/kit_cells.py $cell.gds $cell $pcell {*}$params
    gds read $cell.gds
}
load lna_core

# Each cascode device sits on its common-emitter device with the footprints
# abutting, so the collector-emitter link is as short as the cells allow.

set lower 12.0
set upper [expr {$lower + 7.11}]

# stage 1
# npn origins sit on the first emitter; for Nx = 5 the base is a Metal1 strip
# at y -1.26 to -1.02, the emitter a Metal2 strip at -0.785 to 0.77 and the
# collector a Metal1 strip at 1.02 to 1.46, all from x -0.975 to 8.375.

device lna_core_npn5 Q1 16 $lower
device lna_core_npn5 Q2 16 $upper
device lna_core_npn1 QM1 8.3 $lower
device lna_core_r1 R1 19.0 2.6
device lna_core_rc RC1 0.8 1.2 90
device lna_core_rb1 RB1 1.2 28.6 90
device lna_core_rt1 RT1 27.6 28.6 90
device lna_core_rl RL1 48.0 0.5 270
mim CT1 14.15 29.6 [expr {$upper - 14.49}]
mim CL1 44.7 0.5 31.0
mim CF1 36.5 48.0 31.0
device lna_core_rf1 RF1 51.0 70.8

# stage 2
# ct2a and ct2b sit over the cascode pair, each next to one end of the q4 base
# bar, so that their bottom plates form one Metal5 plate.

device lna_core_npn10 Q3 64 $lower
device lna_core_npn10 Q4 64 $upper
device lna_core_npn1 QM2 88.35 $lower
device lna_core_r2 R2 55.4 8.6
device lna_core_rc RC2 65.5 4.0 90
device lna_core_rb2 RB2 62.5 26.6 90
device lna_core_rt2 RT2 62.5 29.8 90
device lna_core_rl RL2 96.5 28.6
device lna_core_rl RD2 104.5 22.6
device lna_core_rf2 RF2 140.0 56.0
mim CT2A 10 59.2 13.7
mim CT2B 10 70.4 8.7
mim CL2 44.7 86.3 31.0
mim CF2 20 104.0 0.5
mim CD2 51.65 132.8 0.5

# supply switch and decoupling
# Magic's w is per finger. Gate contacts sit below the fingers, so the gate
# strip faces CSS and the body tie goes on top.

mim CM1 36.5 0.5 80.0
mim CSW 51.65 40.0 80.0
mim CSS 40.82 94.5 80.0
mim CM2 36.5 138.5 80.0
set switch_x 93.0
set switch_y 141.0
box [um [expr {$switch_x - 83.77}]] [um [expr {$switch_y - 5.525}]] [um [expr {$switch_x - 83.77}]] [um [expr {$switch_y - 5.525}]]
magic::gencell sg13g2::sg13_hv_pmos MSW w 10 l 0.45 nf 200 guard 0 topc 0 botc 1

# c1 and c3, collector strip to the emitter strip above
# The Metal1 link stops 3.26 um under the cascode device's origin, so its base
# strip can grow down to a 2 um bar under the Metal2 link.

set bar_low [expr {$upper - 3.02}]
foreach {left right} {15.075 24.325 63.075 81.575} {
    rect metal1 $left 13.02 $right [expr {$upper - 3.26}]
    rect via1 [expr {$left + 0.2}] [expr {$upper - 4.21}] [expr {$right - 0.2}] [expr {$upper - 3.51}]
    rect metal2 $left [expr {$upper - 4.31}] $right [expr {$upper - 0.71}]
}
crossing c1_via1 $stage1 via1 14.5 [expr {$upper - 4.5}] 25.0 [expr {$upper - 3.3}]
crossing c3_via1 $stage2 via1 62.5 [expr {$upper - 4.5}] 82.0 [expr {$upper - 3.3}]

# base bars of q2 and q4, out to the stacks at their ends

rect metal1 15.025 $bar_low 24.7 [expr {$upper - 1.02}]
rect metal1 62.8 $bar_low 81.95 [expr {$upper - 1.02}]

# e1 stack of q1 up to a Metal5 tab over the ground plane, the pin

foreach cut {via2 via3 via4} {
    rect $cut 15.175 11.68 24.225 12.3
}
foreach metal {metal3 metal4} {
    rect $metal 15.075 11.58 24.325 12.4
}
rect metal5 15.075 9.5 24.325 12.4
crossing e1_tab $stage1 metal5 14.0 10.5 24.45 10.5
foreach cut {via2 via3 via4} {
    crossing q1_emitter_$cut $stage1 $cut 14.5 11.0 25.0 13.0
}

# in1 riser, its TopMetal2 pad the pin

rect metal1 16.5 5.6 17.1 10.98
riser 16.8 5.6 1 7
rect metal1 16.8 6.35 19.48 6.65

# e2 plate down to a pad beside the ground rail

rect metal2 63.075 7.9 81.575 12.77
rect via1 63.3 8.1 81.35 8.75
rect metal1 63.05 7.95 81.6 8.9
crossing e2_via1 $stage2 via1 62.5 7.8 82.0 9.0

# in2 riser

rect metal1 58.5 10.74 63.1 10.98
riser 58.5 10.86 1 7
rect metal1 55.42 10.405 58.5 10.705

# out1 and out2, the whole collector current
# Each collector strip grows over the substrate ring into a Metal1 plate with a
# Via1 array along its length. Metal2 stays 1 um clear of the emitter strip.
# out1 rises straight to TopMetal2. Over the west end of q4 Metal5 is the ct2a
# bottom plate, so out2 rises east of it and beyond the strip's end, and only
# Metal2 runs under the plate.

set collector_low [expr {$upper + 1.02}]
set collector_top [expr {$upper + 3.5}]
set rise_low [expr {$upper + 2.4}]
set rise_top [expr {$upper + 3.4}]
rect metal1 15.075 $collector_low 24.325 $collector_top
stack 15.175 $rise_low 24.225 $rise_top 1 5
rect via5 15.175 $rise_low 24.225 $rise_top
rect metal6 14.75 [expr {$upper + 1.9}] 24.65 [expr {$upper + 4.0}]
rect via6 15.075 [expr {$upper + 2.0}] 24.325 [expr {$upper + 3.9}]
rect metal7 14.575 [expr {$upper + 1.8}] 27.5 [expr {$upper + 4.3}]
crossing q2_collector $stage1 metal1 14.0 [expr {$collector_low + 0.6}] 26.0 [expr {$collector_low + 0.6}]
foreach cut {via1 via2 via3 via4 via5 via6} {
    crossing q2_$cut $stage1 $cut 14.5 [expr {$rise_low - 0.5}] 25.0 [expr {$rise_top + 0.5}]
}
crossing out1_line $stage1 metal7 26.0 [expr {$upper + 1.0}] 26.0 [expr {$upper + 5.0}]

set plate_top [expr {$upper + 4.5}]
set column_top [expr {$upper + 5.2}]
set plate_west 71.0
rect metal1 63.075 $collector_low 81.575 [expr {$upper + 4.6}]
rect via1 63.175 $rise_low 81.475 [expr {$upper + 4.4}]
rect metal2 63.075 [expr {$rise_low - 0.1}] 90.0 $column_top
foreach cut {via2 via3 via4} {
    rect $cut [expr {$plate_west + 0.1}] $rise_low 81.4 [expr {$plate_top - 0.1}]
}
foreach metal {metal3 metal4} {
    rect $metal $plate_west [expr {$rise_low - 0.1}] 82.0 $plate_top
}
stack 82.0 $rise_low 89.9 [expr {$column_top - 0.1}] 2 5
rect metal5 $plate_west [expr {$rise_low - 0.1}] 87.0 $column_top
rect via5 71.95 $rise_low 86.9 [expr {$column_top - 0.1}]
rect metal6 71.5 [expr {$rise_low - 0.45}] 87.35 [expr {$column_top + 0.45}]
rect via6 71.6 [expr {$rise_low - 0.3}] 87.2 [expr {$column_top + 0.2}]
rect metal7 $plate_west [expr {$rise_low - 0.8}] 91.0 [expr {$column_top + 0.8}]

# Metal1 (0.110 ohm/sq) and Metal2 (0.088) share the current of the strip west of the
# rise by their conductance.
set west_current [expr {$stage2 * ($plate_west - 63.075) / 18.5}]
set metal1_conductance [expr {($upper + 4.6 - $collector_low) / 0.110}]
set metal2_conductance [expr {($column_top - $rise_low + 0.1) / 0.088}]
set metal1_share [expr {$metal1_conductance / ($metal1_conductance + $metal2_conductance)}]
crossing q4_collector $stage2 metal1 62.9 [expr {$collector_low + 0.6}] 82.2 [expr {$collector_low + 0.6}]
crossing q4_via1 $stage2 via1 62.5 [expr {$rise_low - 0.5}] 82.0 [expr {$column_top + 0.5}]
crossing q4_west_metal1 [expr {$west_current * $metal1_share}] metal1 70.9 [expr {$upper + 0.8}] 70.9 [expr {$upper + 4.8}]
crossing q4_west_metal2 [expr {$west_current * (1 - $metal1_share)}] metal2 70.9 [expr {$upper + 0.8}] 70.9 [expr {$upper + 5.6}]
foreach metal {metal2 metal3 metal4} {
    crossing q4_$metal [expr {$stage2 / 3.0}] $metal 81.8 [expr {$rise_low - 0.25}] 81.8 [expr {$column_top + 0.5}]
}
foreach cut {via2 via3 via4 via5 via6} {
    crossing q4_$cut $stage2 $cut 62.5 [expr {$rise_low - 0.5}] 90.5 [expr {$column_top + 0.5}]
}
crossing out2_line $stage2 metal7 89.5 [expr {$upper + 1.0}] 89.5 [expr {$upper + 7.0}]

# casc1 into ct1 and cl1
# The out1 TopMetal1 pad leaves only a short TopVia1 row right above the bar
# end, so a full-height column stands 2.6 um further on. Below TopMetal1
# the two columns are one block, so their currents share one wide path.

stack 24.7 8.1 28.85 19.2 1 2
stack 24.7 15.6 27.0 18.8 2 6
stack 27.0 8.1 28.85 18.8 2 6
stack 24.7 8.1 27.0 15.6 2 5
rect metal6 24.2 15.1 30.8 19.3
rect metal6 26.5 7.6 30.8 19.3
rect metal6 30.0 [expr {$upper - 0.6}] 35.0 32.5

# casc1 divider

rect metal1 25.705 26.62 27.47 28.58
crossing casc1_divider $divider1 metal1 26.5 26.0 26.5 29.0
stack 26.1 27.1 27.1 28.1 1 6
rect metal6 25.6 26.6 31.0 28.6

# casc2, both base bar ends into ct2a and ct2b, and cl2
# The left column stands off to the left so that ct2a and ct2b fit side by
# side between the two ends, and their top plates are joined because they
# would stand 1.6 um apart (TM1.b). Metal5 at the right end stays under 10 um
# long, 0.25 um from the ct2b plate (M5.f).

stack 57.3 14.5 62.7 24.2 1 2
stack 57.3 14.5 58.8 24.2 2 6
rect metal6 56.8 14.0 60.4 24.7
rect metal6 69.4 14.5 71.4 19.1
stack 81.95 8.1 83.6 18.8 1 4
stack 81.95 9.1 83.6 18.8 4 6
rect metal6 80.5 8.6 92.0 19.3
rect metal6 89.0 19.3 92.0 32.5

# casc2 divider, on Metal1 from the left base strip end

rect metal1 61.2 [expr {$upper - 0.54}] 61.8 29.78
rect metal1 60.6 24.3 62.37 29.78
crossing casc2_divider $divider2 metal1 60.0 27.0 62.5 27.0

# dret1 pad at the fed edge of ct1, and rl1

rect metal5 29.6 8.0 30.2 18.8
rect metal5 44.5 1.9 46.1 6.0
stack 45.0 2.0 46.0 3.0 1 5
rect metal1 46.0 2.2 47.37 2.8
rect metal1 48.13 20.4 48.43 21.2
stack 47.6 21.2 48.6 22.2 1 5
rect metal5 45.8 21.1 48.7 22.3
rect metal5 45.8 21.1 46.4 31.5

# dret2 plate and pad, and rl2
# One pad serves both ends. At the fed edge of ct2b it leaves the ct2a return
# to cross the plate, which still estimates lower than a pad in the middle.

rect metal5 59.5 8.7 70.4 13.7
rect metal5 81.0 9.3 81.6 19.3
rect metal5 69.0 24.9 97.8 26.4
rect metal1 96.52 27.25 97.8 28.47
stack 96.7 27.35 97.7 27.95 1 5
rect metal5 95.0 26.0 97.8 28.05
rect metal1 96.52 29.23 116.48 30.45
foreach cut {via1 via2 via3 via4} {
    rect $cut 96.8 29.85 116.2 30.25
}
foreach metal {metal2 metal3 metal4} {
    rect $metal 96.7 29.75 116.3 30.35
}
rect metal5 96.7 29.75 116.3 31.5

# feed1 and the fret1 pad below it

# RF1's head carries the whole stage current, so a via row runs along its
# width up to the TopMetal1 top plate of CF1. RF1 stands 0.8 um clear of CF1 so
# that the row's Metal5 keeps 0.6 um from the CF1 bottom plate (M5.f).

stack 48.5 32.0 54.5 36.0 6 7
rect metal1 51.02 69.3 66.98 70.67
stack 51.2 69.4 66.8 70.4 1 5
rect via5 51.2 69.4 66.8 70.4
rect metal6 50.7 66.5 67.3 70.9
rect metal5 48.0 29.2 53.0 31.0
crossing rf1_feed_contact $stage1 contact 50.5 70.3 67.5 70.75
crossing rf1_feed_metal1 $stage1 metal1 50.5 70.45 67.5 70.45
foreach cut {via1 via2 via3 via4 via5} {
    crossing rf1_feed_$cut $stage1 $cut 50.5 69.2 67.5 70.6
}
crossing feed1_topvia2 $stage1 via6 48.0 31.5 55.0 36.5

# feed2, the fret2 pad beside it and the rd2 branch

stack 104.3 4.0 110.3 8.5 6 7
crossing feed2_topvia2 $stage2 via6 103.8 3.5 110.8 9.0
rect metal5 101.5 4.5 104.0 8.5
rect metal6 124.0 4.0 134.5 8.0
rect metal1 104.52 21.1 124.48 22.47
foreach cut {via1 via2 via3 via4} {
    rect $cut 105.0 21.2 124.0 21.5
}
foreach metal {metal2 metal3 metal4} {
    rect $metal 104.9 21.1 124.1 21.6
}
rect metal1 104.52 23.23 124.48 24.2
foreach cut {via1 via2 via3 via4} {
    rect $cut 105.0 23.7 124.0 24.0
}
foreach metal {metal2 metal3 metal4} {
    rect $metal 104.9 23.6 124.1 24.1
}
rect metal5 104.9 23.6 133.2 24.9

# RF2's feed head, a via row along its width up to the CD2 top plate
rect metal1 140.02 54.6 169.98 55.87
stack 140.2 54.7 169.8 55.5 1 5
rect via5 140.2 54.7 169.8 55.5
rect metal6 139.8 51.8 170.2 55.9
crossing rf2_feed_contact $stage2 contact 139.5 55.55 170.5 55.9
crossing rf2_feed_metal1 $stage2 metal1 139.5 55.55 170.5 55.55
foreach cut {via1 via2 via3 via4 via5} {
    crossing rf2_feed_$cut $stage2 $cut 139.5 54.3 170.5 55.9
}

# mirror 1 and ibias1

rect metal1 19.02 2.17 21.3 2.47
rect metal1 20.12 0.72 20.42 2.47
cut 21.05 2.32 1 3
rect metal3 2.4 2.0 21.3 2.6
rect metal3 2.4 2.0 3.0 79.0
rect metal1 0.37 0.72 0.97 10.98
rect metal1 0.37 10.58 7.4 10.98
rect metal1 2.45 13.01 7.4 13.25
cut 2.7 13.13 1 3
stack 2.2 78.3 3.2 79.3 3 6
rect metal6 1.7 77.8 4.7 81.5
rect metal3 0 40.0 3.0 41.0

# qm1 collector and emitter carry the whole reference
# The emitter reaches the ground spine through a via array and a Metal4 bar,
# well under q1's emitter resistance scaled by the mirror ratio.

rect metal1 7.375 13.01 9.225 14.7
stack 7.475 13.6 9.125 14.5 1 3
rect metal3 1.8 13.5 9.225 14.6
rect metal3 1.8 13.5 3.0 41.0
stack 7.475 11.315 9.125 12.67 2 4
rect metal4 0 11.215 9.225 12.77
crossing ibias1_pin $mirror1 metal3 1.0 39.5 1.0 41.5
crossing ibias1_line $mirror1 metal3 0.5 30.0 3.5 30.0
crossing qm1_collector_metal3 $mirror1 metal3 5.0 13.0 5.0 15.0
foreach cut {via1 via2} {
    crossing qm1_collector_$cut $mirror1 $cut 7.0 13.3 9.6 14.8
}
foreach cut {via2 via3} {
    crossing qm1_emitter_$cut $mirror1 $cut 7.0 11.0 9.6 13.0
}
crossing qm1_ground_bar $mirror1 metal4 4.0 10.5 4.0 13.0

# mirror 2 and ibias2

rect metal1 55.42 7.3 55.88 8.47
cut 55.65 7.3 1 3
rect metal3 55.35 1.4 55.95 7.55
rect metal1 65.07 2.15 65.37 3.98
cut 65.22 2.15 1 3
rect metal3 55.35 1.4 93.7 2.0
rect metal1 89.2 13.01 93.65 13.25
cut 93.4 13.13 1 3
rect metal1 87.425 13.01 89.275 14.7
stack 87.525 13.6 89.175 14.5 1 3
rect metal3 87.425 13.5 93.7 14.6
stack 87.525 11.315 89.175 12.67 2 4
rect metal4 87.425 7.0 91.3 12.77
crossing ibias2_line $mirror2 metal3 92.5 30.0 94.5 30.0
crossing qm2_collector_metal3 $mirror2 metal3 91.0 13.0 91.0 15.0
foreach cut {via1 via2} {
    crossing qm2_collector_$cut $mirror2 $cut 87.0 13.3 89.6 14.8
}
foreach cut {via2 via3} {
    crossing qm2_emitter_$cut $mirror2 $cut 87.0 11.0 89.6 13.0
}
crossing qm2_ground_bar $mirror2 metal4 90.0 6.0 92.0 6.0
rect metal3 93.1 0 93.7 78.6
rect metal3 93.1 78.0 141.0 78.6
stack 140.0 78.0 141.0 79.0 3 6
rect metal6 139.5 77.5 141.5 81.5
rect metal1 84.82 3.52 85.42 4.5
cut 85.12 4.25 1 2
rect metal2 84.87 4.0 85.37 11.0
cut 85.12 10.75 1 2
rect metal1 84.87 10.5 87.4 10.98

# vsw, the stage supply
# Stage 1 and both dividers draw from a Metal3 plate that the TopMetal1 top
# plate of CSW feeds from the drain plate of MSW. Stage 2 draws down a Metal3
# bus along the east edge. Each rppd head takes its current through a via row
# along its width.

rect metal1 33.43 26.62 34.55 28.58
stack 33.75 26.72 34.45 28.48 1 3
rect metal3 33.3 26.62 34.55 72.0
crossing rt1_via1 $divider1 via1 33.5 26.5 34.7 28.7
crossing rt1_via2 $divider1 via2 33.5 26.5 34.7 28.7
crossing rt1_line $divider1 metal3 33.0 50.0 35.5 50.0

rect metal1 65.69 27.82 68.2 29.78
stack 66.4 27.92 67.9 29.68 1 3
rect metal3 66.3 27.82 68.0 29.78
rect metal3 67.5 27.82 69.2 72.5
crossing rt2_via1 $divider2 via1 66.2 27.7 68.1 29.9
crossing rt2_via2 $divider2 via2 66.2 27.7 68.1 29.9
crossing rt2_line $divider2 metal3 67.0 50.0 70.0 50.0

rect metal1 51.02 71.585 66.98 73.3
stack 51.2 72.1 66.8 73.1 1 3
rect metal3 33.3 72.0 69.2 78.5
crossing rf1_vsw_contact $stage1 contact 50.5 71.6 67.5 71.9
crossing rf1_vsw_metal1 $stage1 metal1 50.5 71.95 67.5 71.95
crossing rf1_vsw_via1 $stage1 via1 50.5 71.8 67.5 73.5
crossing rf1_vsw_via2 $stage1 via2 50.5 71.8 67.5 73.5

stack 51.0 77.0 67.0 78.3 3 5
rect via5 51.0 77.0 67.0 78.3
rect metal6 50.6 76.6 67.4 82.0
foreach cut {via3 via4 via5} {
    crossing csw_low_$cut $feed_left $cut 50.5 76.5 67.5 78.8
}

rect metal1 140.02 56.9 169.98 58.3
stack 140.2 57.4 169.8 58.2 1 3
rect metal3 140.1 57.3 184.0 63.5
rect metal3 177.0 57.3 184.0 140.65
crossing rf2_vsw_contact $stage2 contact 139.5 56.9 170.5 57.2
crossing rf2_vsw_metal1 $stage2 metal1 139.5 57.25 170.5 57.25
crossing rf2_vsw_via1 $stage2 via1 139.5 56.8 170.5 58.4
crossing rf2_vsw_via2 $stage2 via2 139.5 56.8 170.5 58.4
crossing vsw_east_bus $stage2 metal3 176.0 100.0 185.0 100.0
crossing vsw_east_head $stage2 metal3 172.0 56.0 172.0 64.0

# switch
# Drain fingers reach the vsw plate on the lower half, source fingers the vcc
# plate on the upper half.

for {set finger 0} {$finger <= 200} {incr finger} {
    set x [expr {$switch_x - 83.0 + 0.83 * $finger}]
    if {$finger % 2 == 0} {
        rect via2 [expr {$x - 0.1}] [expr {$switch_y - 4.5}] [expr {$x + 0.1}] [expr {$switch_y - 0.5}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {$switch_y + 0.5}] [expr {$x + 0.1}] [expr {$switch_y + 4.6}]
    }
}
rect metal3 [expr {$switch_x - 84.0}] [expr {$switch_y - 4.6}] 184.0 [expr {$switch_y - 0.35}]
rect via3 [expr {$switch_x - 72.8}] [expr {$switch_y - 4.3}] 183.8 [expr {$switch_y - 0.65}]
rect metal4 [expr {$switch_x - 73.0}] [expr {$switch_y - 4.4}] 184.0 [expr {$switch_y - 0.55}]
crossing msw_drain_via2 $supply via2 [expr {$switch_x - 85}] [expr {$switch_y - 4.7}] [expr {$switch_x + 85}] [expr {$switch_y - 0.4}]
crossing msw_source_via2 $supply via2 [expr {$switch_x - 85}] [expr {$switch_y + 0.4}] [expr {$switch_x + 85}] [expr {$switch_y + 5.0}]
crossing msw_source_plate [expr {$supply / 2}] metal3 [expr {$switch_x - 9}] [expr {$switch_y + 0.2}] [expr {$switch_x - 9}] [expr {$switch_y + 8.0}]
crossing drain_east_metal3 [expr {$stage2 / 2}] metal3 176.0 [expr {$switch_y - 5}] 176.0 [expr {$switch_y - 0.1}]
crossing drain_east_metal4 [expr {$stage2 / 2}] metal4 176.0 [expr {$switch_y - 5}] 176.0 [expr {$switch_y - 0.1}]
crossing drain_east_via3 [expr {$stage2 / 2}] via3 150.0 [expr {$switch_y - 5}] 184.0 [expr {$switch_y - 0.4}]
rect metal3 [expr {$switch_x - 84.0}] [expr {$switch_y + 0.35}] [expr {$switch_x + 84.0}] [expr {$switch_y + 7.1}]
rect metal2 [expr {$switch_x - 83.3}] [expr {$switch_y - 5.65}] 186.0 [expr {$switch_y - 5.14}]

# body tie on top, own NWell (NW.e1)

rect nwell [expr {$switch_x - 84.77}] [expr {$switch_y - 5.525}] [expr {$switch_x + 84.77}] [expr {$switch_y + 7.9}]
rect hvntap [expr {$switch_x - 83.5}] [expr {$switch_y + 6.2}] [expr {$switch_x + 83.5}] [expr {$switch_y + 7.0}]
rect hvntapc [expr {$switch_x - 83.3}] [expr {$switch_y + 6.4}] [expr {$switch_x + 83.3}] [expr {$switch_y + 6.8}]
rect metal1 [expr {$switch_x - 83.6}] [expr {$switch_y + 6.1}] [expr {$switch_x + 83.6}] [expr {$switch_y + 7.1}]
rect via1 [expr {$switch_x - 83.3}] [expr {$switch_y + 6.45}] [expr {$switch_x + 83.3}] [expr {$switch_y + 6.75}]
rect metal2 [expr {$switch_x - 83.4}] [expr {$switch_y + 6.35}] [expr {$switch_x + 83.4}] [expr {$switch_y + 6.85}]
rect via2 [expr {$switch_x - 83.3}] [expr {$switch_y + 6.45}] [expr {$switch_x + 83.3}] [expr {$switch_y + 6.75}]
rect metal3 [expr {$switch_x - 8}] [expr {$switch_y + 7.0}] [expr {$switch_x + 8}] 150.0
crossing vcc_pin $supply metal3 [expr {$switch_x - 13}] 149.5 [expr {$switch_x + 13}] 149.5

# vsw into csw and css, sleep into the css bottom plate

stack 45.0 133.55 85.0 134.7 3 6
rect metal6 44.5 131.0 85.5 135.2
rect metal3 44.9 133.1 85.1 [expr {$switch_y - 4.5}]
foreach cut {via3 via4 via5} {
    crossing csw_high_$cut $feed_left $cut 44.0 132.5 86.0 135.5
}
stack 110.0 133.7 120.0 134.7 3 6
rect metal6 109.5 120.0 120.5 135.2
rect metal3 109.9 133.6 120.1 [expr {$switch_y - 4.5}]
rect metal5 133.0 121.0 136.5 134.2
stack 133.5 133.5 136.0 134.0 2 5
rect metal2 133.4 133.4 136.1 [expr {$switch_y - 5.5}]

# substrate ties and ground
# Neither the kit's npn nor its rppd brings a substrate tie. Ground gathers on
# Metal4: a spine on each side, a rail along the bottom and strips under the
# grounded MIM plates (no solid plate, to stay under the slit limit).

rect ptap 1.5 16.4 11.3 17.4
rect ptapc 1.7 16.6 11.1 17.2
rect metal1 1.4 16.3 11.4 17.5
cut 5.0 16.9 1 4
rect metal4 0 16.65 5.25 17.15

rect ptap 61.2 6.6 91.8 7.6
rect ptapc 61.4 6.8 91.6 7.4
rect metal1 61.1 6.5 91.9 7.7
rect via1 87.6 6.8 89.1 7.4
rect metal2 87.5 6.7 89.2 12.7
cut 70.5 7.1 1 4
cut 90.8 7.1 1 4
rect metal4 70.0 0 71.0 7.35
rect metal4 90.3 0 91.3 7.35
foreach cut {via1 via2 via3} {
    rect $cut 63.3 6.85 81.3 7.35
}
foreach metal {metal2 metal3} {
    rect $metal 63.2 6.75 81.4 7.45
}

rect metal1 0.2 26.62 1.07 28.58
stack 0.3 26.72 0.95 28.48 1 4
rect metal1 76.1 24.62 77.4 26.58
stack 76.55 24.72 77.25 26.48 1 4
rect metal4 75.8 24.1 77.35 82.0
foreach cut {via1 via2 via3} {
    crossing rb1_$cut $divider1 $cut -0.1 26.5 1.2 28.7
    crossing rb2_$cut $divider2 $cut 76.0 24.5 77.5 26.7
}
crossing rb2_ground_line $divider2 metal4 75.0 50.0 78.0 50.0
crossing ground_rail [expr {$mirror2 + $divider2}] metal4 10.0 -0.5 10.0 3.0
crossing ground_spine [expr {$mirror1 + $divider1}] metal4 -0.5 8.0 3.0 8.0

rect metal4 0 0 186.0 1.6
rect metal4 0 0 1.5 118.0
rect metal4 184.5 0 186.0 118.0
foreach {left right} {0.5 38.2 40.0 92.85 138.5 176.2} {
    for {set y 81.0} {$y < 115.0} {set y [expr {$y + 12.0}]} {
        rect metal4 [expr {$left + 0.6}] $y [expr {$right - 0.6}] [expr {$y + 8.0}]
        rect via4 [expr {$left + 0.8}] [expr {$y + 0.2}] [expr {$right - 0.8}] [expr {$y + 7.8}]
    }
}
rect metal4 0 84.0 186.0 88.0
rect metal4 176.2 81.0 186.0 89.0

# ground plane of stage 1
# Metal4 runs under the in1 and e1 pins, over both devices between the e1
# stack and the q2 rise, and under the out1 pin, so that every stage-1 loop
# closes within a few micrometres of its device. It joins the rail, the qm1
# ground bar, the ptap rail and the ground under ct1. Wide Metal4 keeps 0.6 um
# from other nets (M4.f).

rect metal4 9.5 0 24.3 11.3
rect metal4 24.3 0 29.6 7.4
rect metal4 0 11.2 14.8 12.7
rect metal4 0 12.7 24.3 21.1
rect metal4 9.5 19.3 29.6 21.1
rect metal4 24.7 19.3 47.0 25.5

# Erasing Metal4 also takes the Via3 and Via4 of the in1 riser, so it is
# drawn again.
box [um 15.95] [um 4.75] [um 17.65] [um 6.45]
erase metal4
riser 16.8 5.6 1 7

rect ptap 10.0 7.2 15.0 8.2
rect ptapc 10.2 7.4 14.8 8.0
rect metal1 9.9 7.1 15.1 8.3
stack 10.2 7.4 14.8 8.0 1 4

# ground plane of stage 2, under and beside the out2 pin

rect metal4 80.4 19.3 101.5 21.1
rect metal4 84.3 7.0 101.5 21.1
rect metal4 90.4 21.1 101.5 26.8

# ground under the return pads

rect metal4 29.6 0 44.6 20.3
rect metal4 49.0 0 56.9 31.5
rect metal4 59.2 0 81.6 12.8
rect metal4 80.4 12.8 81.6 19.9
rect metal4 100.5 0 106.0 9.5

# ports, in schematic order

pin vcc metal3 [expr {$switch_x - 8}] 149.0 [expr {$switch_x + 8}] 150.0 1
pin gnd metal4 0 2.0 1.5 4.0 2
pin in1 metal7 15.35 4.15 18.25 7.05 3
pin e1 metal5 15.075 9.5 24.325 10.5 4
pin out1 metal7 24.5 [expr {$upper + 1.8}] 27.5 [expr {$upper + 4.3}] 5
pin in2 metal7 57.05 9.41 59.95 12.31 6
pin e2 metal1 63.05 7.95 81.6 8.9 7
pin out2 metal7 88.0 [expr {$rise_low - 0.8}] 91.0 [expr {$column_top + 0.8}] 8
pin feed1 metal7 49.5 32.5 52.5 35.5 9
pin feed2 metal7 104.8 5.0 107.8 8.0 10
pin ibias1 metal3 0 40.0 3.0 41.0 11
pin ibias2 metal3 93.1 0 93.7 1.0 12
pin dret1 metal5 29.6 8.0 30.2 18.8 13
pin dret2 metal5 81.0 9.3 81.6 19.3 14
pin sleep metal2 184.0 [expr {$switch_y - 5.65}] 186.0 [expr {$switch_y - 5.14}] 15
pin fret1 metal5 48.0 29.2 53.0 31.0 16
pin fret2 metal5 101.5 4.5 104.0 8.5 17

# write every cell but scratch ones

save lna_core
foreach cell [cellname list allcells] {
    if {[regexp {[$()]} $cell] || $cell eq "lna_core"} {
        continue
    }
    load $cell
    save $cell
}
load lna_core
gds write lna_core.gds

# strap list for the inductance estimates of the level above
# Rises run between metal middles in the kit's stack (Metal1 1.25, Metal2
# 2.245, Metal5 5.335 and TopMetal1 7.43 um). Runs are measured from a bar end
# or a feed port to a column centre, plate edge or pad. A bar fed from its end
# draws its current evenly, so it is marked distributed.

set rise_m1_m2 0.995
set rise_m1_m5 4.085
set rise_m1_tm1 6.18
set rise_m2_tm1 5.185
set bar_width [expr {$upper - 1.02 - $bar_low}]
set q4_half [expr {(81.625 - 63.025) / 2}]
set straps [list \
    e2_plate [expr {$lower - 0.0075 - 8.425}] 18.5 metal2 {} \
    e2_vias $rise_m1_m2 [expr {81.35 - 63.3}] via1 {} \
    dret1_bar [expr {24.375 - 15.025}] $bar_width metal1 distributed \
    dret1_strip [expr {24.7 - 24.375}] $bar_width metal1 {} \
    dret1.near_stack $rise_m1_tm1 [expr {18.8 - 15.6}] via1 {} \
    dret1.near_strap [expr {30.2 - 25.85}] [expr {19.3 - 15.1}] metal6 {} \
    dret1.far_vias $rise_m1_m2 [expr {19.2 - 8.1}] via1 {} \
    dret1.far_plate [expr {27.925 - 24.375}] 6.0 metal1 {} \
    dret1.far_stack $rise_m2_tm1 [expr {18.8 - 8.1}] via2 {} \
    dret1.far_strap [expr {30.2 - 27.925}] [expr {19.3 - 7.6}] metal6 {} \
    dret2.a_bar $q4_half $bar_width metal1 distributed \
    dret2.a_strip [expr {63.025 - 62.7}] $bar_width metal1 {} \
    dret2.a_vias $rise_m1_m2 [expr {24.2 - 14.5}] via1 {} \
    dret2.a_plate [expr {63.025 - 58.05}] 6.0 metal1 {} \
    dret2.a_stack $rise_m2_tm1 [expr {24.2 - 14.5}] via2 {} \
    dret2.a_strap [expr {59.8 - 58.05}] [expr {24.7 - 14.0}] metal6 {} \
    dret2.a_return [expr {81.3 - 59.8}] 12.0 metal5 {} \
    dret2.b_bar $q4_half $bar_width metal1 distributed \
    dret2.b_strip [expr {81.95 - 81.625}] $bar_width metal1 {} \
    dret2.b_stack $rise_m1_tm1 [expr {18.8 - 9.1}] via1 {} \
    dret2.b_strap [expr {82.775 - 81.0}] [expr {19.3 - 9.3}] metal6 {} \
    fret1_plate [expr {34.0 - 31.0}] 5.0 metal5 {} \
    fret2.cf2_plate [expr {106.3 - 104.0}] 4.0 metal5 {} \
    fret2.rd2_vias $rise_m1_m5 [expr {124.0 - 105.0}] via1 {} \
    fret2.rd2_plate [expr {21.35 - 6.5}] 20.0 metal5 {} \
]
set out [open density.txt w]
puts $out "# NAME CURRENT_MA LAYER X1 Y1 X2 Y2 PIECES"
foreach line $crossings {
    puts $out [format "%s %.2f %s %.3f %.3f %.3f %.3f %d" {*}$line]
}
close $out

set out [open straps.txt w]
puts $out "# NAME LENGTH_UM WIDTH_UM LAYER \[distributed\]"
foreach {name length width layer kind} $straps {
    puts $out [string trimright [format "%s %.2f %.2f %s %s" $name $length $width $layer $kind]]
}
close $out

quit -noprompt
