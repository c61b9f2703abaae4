drc off
source layout/common.tcl

# SIZES (um)
set cell_nx 2             ;# CE and replica cells, npn13G2 Nx
set cascode_nx 8          ;# Q2
set emitter_width 40      ;# R1A-R1E and RR1-RR6, 5.0 ohm
set emitter_length 0.5
set bleed_width 400       ;# M1, 1 mA
set bleed_length 0.5
set bleed_fingers 20
set clamp_width 2         ;# M2
set clamp_length 0.45
set c7_side 18            ;# vcasc bypass, 0.49 pF
set c8_side 5             ;# cen kick from bias_enb, 37 fF

# ROW
set ce_cells 5
set replica_side 3        ;# replica cells at each end of the CE row
set pitch 9.0

kit_devices build/gds/shaper_devices.gds [list \
    shaper_q1=npn13G2:Nx=$cell_nx \
    shaper_q2=npn13G2:Nx=$cascode_nx \
    shaper_re=rppd:w=${emitter_width}u,l=${emitter_length}u,b=0,rotate=90 \
    shaper_m1=nmosHV:w=${bleed_width}u,l=${bleed_length}u,ng=$bleed_fingers \
    shaper_m2=nmosHV:w=${clamp_width}u,l=${clamp_length}u,ng=1 \
    shaper_c7=cmim:w=${c7_side}u,l=${c7_side}u \
    shaper_c8=cmim:w=${c8_side}u,l=${c8_side}u \
    shaper_tap=ptap1:w=1u,l=1u]
load shaper -force

proc right_of {nx} { expr {1.85 * $nx - 0.925} }

# ROW PLACEMENT
# Cells run QB1-QB3, Q1A-Q1E, QB4-QB6 from the left, so the CE and its replica share one centroid.
set cells {}
for {set n 1} {$n <= $replica_side} {incr n} { lappend cells [list xqb$n xrr$n replica er$n] }
foreach letter {a b c d e} { lappend cells [list xq1$letter xr1$letter ce e$letter] }
for {set n [expr {$replica_side + 1}]} {$n <= 2 * $replica_side} {incr n} { lappend cells [list xqb$n xrr$n replica er$n] }

set c_right [right_of $cell_nx]
set b_right [expr {$c_right + 0.05}]
set resistor_y [expr {-5.0 - $emitter_width}]
set resistor_top [expr {$resistor_y + $emitter_width - 0.02}]
set resistor_bottom [expr {$resistor_y + 0.02}]
set bus_top [expr {$resistor_y - 0.8}]
set bus_bottom [expr {$resistor_y - 2.0}]
set row_right [expr {($ce_cells + 2 * $replica_side - 1) * $pitch}]

set index 0
foreach cell $cells {
    lassign $cell transistor resistor role emitter
    set x [expr {$index * $pitch}]
    place $transistor shaper_q1 $x 0
    place $resistor shaper_re [expr {$x + 1.2}] $resistor_y

    # Emitter lead and resistor straps
    # PLUS is fed from the top and MINUS from the bottom, so every path through the wide
    # resistor sees the same strap length.
    set plus_left [expr {$x - 2.6}]
    set plus_right [expr {$x + 0.57}]
    set minus_left [expr {$x + 1.33}]
    set minus_right [expr {$x + 4.5}]
    wire metal1 $plus_left $resistor_bottom $plus_right $resistor_top
    wire metal1 $minus_left $bus_top $minus_right $resistor_top
    wire metal2 $plus_left $resistor_bottom $plus_right $resistor_top
    wire metal2 $minus_left $bus_top $minus_right $resistor_top
    wire via1 [expr {$plus_left + 0.1}] [expr {$resistor_bottom + 0.1}] [expr {$plus_right - 0.1}] [expr {$resistor_top - 0.1}]
    wire via1 [expr {$minus_left + 0.1}] [expr {$resistor_bottom + 0.1}] [expr {$minus_right - 0.1}] [expr {$resistor_top - 0.1}]
    wire metal2 [expr {$x - 0.925}] $resistor_top $plus_right 0
    tag $emitter metal2 [expr {$x - 0.5}] [expr {$resistor_top + 1.0}] [expr {$x + 0.3}] [expr {$resistor_top + 2.0}]

    # Collector extension
    wire metal1 [expr {$x - 0.925}] 1.02 [expr {$x + $c_right}] 2.7

    if {$role eq "ce"} {
        wire via1 [expr {$x - 0.8}] 1.6 [expr {$x + $c_right - 0.125}] 2.6
    } else {
        # Replica cell: base to collector at the side
        wire metal1 [expr {$x - 1.7}] -1.26 [expr {$x - 1.25}] 2.7
        wire metal1 [expr {$x - 1.7}] -1.26 [expr {$x - 0.975}] -1.02
        wire metal1 [expr {$x - 1.7}] 1.02 [expr {$x - 0.925}] 2.7
    }

    # Substrate tie under the bus
    set tap_x [expr {$x + 2.4}]
    place xtap$index shaper_tap $tap_x [expr {$bus_bottom - 1.6}]
    wire metal1 [expr {$tap_x + 0.08}] [expr {$bus_bottom - 1.0}] [expr {$tap_x + 0.92}] $bus_bottom
    incr index
}

# VSS BUS
set vss_left -5.5
set vss_right [expr {$row_right + 7.5}]
wire metal1 $vss_left $bus_bottom $vss_right $bus_top
wire metal2 $vss_left $bus_bottom $vss_right $bus_top
wire via1 [expr {$vss_left + 0.1}] [expr {$bus_bottom + 0.1}] [expr {$vss_right - 0.1}] [expr {$bus_top - 0.1}]

# CE BASE AND COLLECTOR
set ce_left [expr {$replica_side * $pitch}]
set ce_right [expr {($replica_side + $ce_cells - 1) * $pitch}]
wire metal1 [expr {$ce_left - 0.975}] -2.4 [expr {$ce_right + $b_right}] -1.02

# REPLICA NQ
# The two replica groups are joined on metal3 over the cen plate.
set left_group_right [expr {($replica_side - 1) * $pitch + $c_right}]
set right_group_left [expr {($replica_side + $ce_cells) * $pitch - 1.7}]
wire metal1 -1.7 1.02 $left_group_right 2.7
wire metal1 $right_group_left 1.02 [expr {$row_right + $c_right}] 2.7
set nq_left_stack [expr {$pitch + 0.2}]
set nq_right_stack [expr {($replica_side + $ce_cells + 1) * $pitch + 0.2}]
stack vnq1 metal1 metal3 $nq_left_stack 1.9
stack vnq2 metal1 metal3 $nq_right_stack 1.9
wire metal3 $nq_left_stack 1.9 [expr {$nq_right_stack + 0.7}] 2.6

# CASCODE Q2
set q2_x [expr {($ce_left + $ce_right + $c_right - 0.925) / 2.0 - ([right_of $cascode_nx] - 0.925) / 2.0}]
set q2_y 9.0
set q2_right [expr {$q2_x + [right_of $cascode_nx]}]
place xq2 shaper_q2 $q2_x $q2_y

# cen plate: CE collectors, Q2 emitter, bleed and clamp drains
# It stays below the vcasc stack beside Q2.
set cen_left [expr {$ce_left - 0.925}]
set cen_right [expr {$ce_right + $c_right}]
wire metal2 $cen_left 1.2 $cen_right 6.0
wire metal2 [expr {$q2_x - 0.925}] 1.2 $q2_right [expr {$q2_y - 0.7}]
tag cen metal2 [expr {$cen_left + 0.5}] 3.0 [expr {$cen_left + 2.0}] 4.0

# col: Q2 collector up to a wide metal2 lead
wire metal1 [expr {$q2_x - 0.925}] [expr {$q2_y + 1.02}] $q2_right [expr {$q2_y + 3.0}]
wire via1 [expr {$q2_x - 0.8}] [expr {$q2_y + 1.6}] [expr {$q2_right - 0.125}] [expr {$q2_y + 2.9}]
wire metal2 [expr {$q2_x - 0.925}] [expr {$q2_y + 1.5}] $q2_right [expr {$q2_y + 4.5}]

# vcasc: Q2 base to the C7 top plate
set vcasc_x [expr {$q2_x - 10.0}]
wire metal1 $vcasc_x [expr {$q2_y - 1.7}] [expr {$q2_x - 0.975}] [expr {$q2_y - 1.02}]
set c7_x [expr {$vcasc_x - $c7_side - 1.5}]
set c7_y [expr {$q2_y - 1.0}]
place xc7 shaper_c7 $c7_x $c7_y
stack vcasc metal1 metal6 $vcasc_x [expr {$q2_y - 1.7}]
wire metal6 [expr {$c7_x + $c7_side - 3.0}] [expr {$q2_y - 1.7}] [expr {$vcasc_x + 2.1}] [expr {$q2_y + 0.4}]

# C7 bottom plate to vss on the left riser
set riser_right [expr {$vss_left + 1.5}]
wire metal1 $vss_left $bus_bottom $riser_right [expr {$c7_y + 12.0}]
wire metal1 $vss_left [expr {$c7_y + 11.0}] [expr {$c7_x + 1.0}] [expr {$c7_y + 12.0}]
stack vc7 metal1 metal5 [expr {$c7_x + 0.2}] [expr {$c7_y + 11.2}]

# BLEED M1
set bleed_pitch [expr {$bleed_length + 0.38}]
set bleed_height [expr {double($bleed_width) / $bleed_fingers}]
set bleed_x [expr {$q2_right + 6.5}]
set bleed_y 6.0
set bleed_right [expr {$bleed_x + $bleed_fingers * $bleed_pitch + 0.3}]
set bleed_top [expr {$bleed_y + $bleed_height}]
place xm1 shaper_m1 $bleed_x $bleed_y

# Drains: every odd finger widened for a via1 column to the cen plate
for {set finger 1} {$finger < $bleed_fingers} {incr finger 2} {
    set left [expr {$bleed_x + $finger * $bleed_pitch - 0.02}]
    wire via1 $left [expr {$bleed_y + 0.5}] [expr {$left + 0.34}] [expr {$bleed_top - 0.5}]
}
wire metal2 $bleed_x $bleed_y $bleed_right $bleed_top
wire metal2 [expr {$q2_x - 0.925}] $bleed_y $bleed_right [expr {$q2_y - 0.7}]

# Sources: every even finger down to a strap, which runs on to the right riser
set strap_bottom [expr {$bleed_y - 1.6}]
set strap_top [expr {$bleed_y - 0.5}]
for {set finger 0} {$finger <= $bleed_fingers} {incr finger 2} {
    set left [expr {$bleed_x + 0.07 + $finger * $bleed_pitch}]
    wire metal1 $left [expr {$bleed_y - 0.7}] [expr {$left + 0.16}] $bleed_y
}
set riser_left [expr {$vss_right - 1.5}]
wire metal1 [expr {$bleed_x + 0.07}] $strap_bottom $vss_right $strap_top

# A tap beside the top of M1 holds its far corner within 20 um of a tie (LU.b).
# The right riser climbs to it.
set tie_x [expr {$bleed_right + 1.5}]
set tie_y [expr {$bleed_top - 4.5}]
place xtiem1 shaper_tap $tie_x $tie_y
wire metal1 [expr {$tie_x + 0.08}] [expr {$tie_y + 0.1}] $vss_right [expr {$tie_y + 0.9}]
wire metal1 $riser_left $bus_bottom $vss_right [expr {$tie_y + 0.9}]

# Gate: poly over every gate above the diffusion, contacts along it
set gate_left [expr {$bleed_x + 0.34}]
set gate_right [expr {$bleed_right - 0.34}]
wire poly $gate_left [expr {$bleed_top + 0.18}] $gate_right [expr {$bleed_top + 0.9}]
for {set finger 0} {$finger < $bleed_fingers} {incr finger 2} {
    set left [expr {$bleed_x + 0.46 + ($finger + 0.5) * $bleed_pitch}]
    wire pc $left [expr {$bleed_top + 0.4}] [expr {$left + 0.46}] [expr {$bleed_top + 0.86}]
}
wire metal1 [expr {$gate_left + 0.2}] [expr {$bleed_top + 0.33}] [expr {$gate_right - 0.2}] [expr {$bleed_top + 0.93}]

# CLAMP M2
set clamp_x [expr {$bleed_right + 4.0}]
set clamp_y 10.0
set clamp_pitch [expr {$clamp_length + 0.38}]
set clamp_top [expr {$clamp_y + $clamp_width}]
place xm2 shaper_m2 $clamp_x $clamp_y
set clamp_source [expr {$clamp_x + 0.07 + $clamp_pitch}]

# Drain to the cen plate
wire metal1 [expr {$bleed_right + 0.6}] [expr {$clamp_y + 0.5}] [expr {$clamp_x + 0.23}] [expr {$clamp_y + 1.0}]
wire via1 [expr {$bleed_right + 0.6}] [expr {$clamp_y + 0.4}] [expr {$bleed_right + 1.4}] [expr {$clamp_y + 1.1}]
wire metal2 [expr {$bleed_right - 0.5}] [expr {$clamp_y + 0.3}] [expr {$bleed_right + 1.5}] [expr {$clamp_y + 1.2}]

# Source to the vddl pin
wire metal1 $clamp_source [expr {$clamp_y + 0.5}] [expr {$clamp_source + 2.0}] [expr {$clamp_y + 1.5}]

# Gate contact on a poly head above the diffusion
set gate_x [expr {$clamp_x + 0.34}]
set gate_end [expr {$gate_x + $clamp_length}]
wire poly [expr {$gate_x - 0.14}] [expr {$clamp_top + 0.18}] [expr {$gate_end + 0.14}] [expr {$clamp_top + 0.95}]
wire poly $gate_x $clamp_top $gate_end [expr {$clamp_top + 0.3}]
wire pc [expr {$gate_x - 0.005}] [expr {$clamp_top + 0.4}] [expr {$gate_x + 0.455}] [expr {$clamp_top + 0.86}]
wire metal1 [expr {$gate_x - 0.07}] [expr {$clamp_top + 0.33}] [expr {$gate_end + 0.07}] [expr {$clamp_top + 0.93}]

# C8: top plate on cen, bottom plate on bias_enb
set c8_x [expr {$clamp_x + 4.0}]
set c8_y [expr {$clamp_top + 3.0}]
place xc8 shaper_c8 $c8_x $c8_y
wire metal1 [expr {$gate_x - 0.07}] [expr {$clamp_top + 0.33}] [expr {$c8_x + 0.1}] [expr {$clamp_top + 0.93}]
wire metal1 [expr {$c8_x - 0.6}] [expr {$clamp_top + 0.33}] [expr {$c8_x + 0.1}] [expr {$c8_y - 0.5}]
stack vc8b metal1 metal5 [expr {$c8_x - 0.6}] [expr {$c8_y - 0.5}]
set cen_tap_x [expr {$bleed_right - 3.0}]
set cen_tap_y [expr {$bleed_top - 4.0}]
stack vc8t metal2 metal6 $cen_tap_x $cen_tap_y
wire metal6 $cen_tap_x $cen_tap_y [expr {$c8_x + 2.5}] [expr {$cen_tap_y + 2.1}]
wire metal6 [expr {$c8_x + 0.5}] [expr {$c8_y + 1.0}] [expr {$c8_x + 2.5}] [expr {$cen_tap_y + 2.1}]

# PORTS
pin col metal2 [expr {$q2_x + 1.0}] [expr {$q2_y + 3.5}] [expr {$q2_right - 1.0}] [expr {$q2_y + 4.4}] 1
pin base metal1 [expr {$ce_left - 0.9}] -2.3 [expr {$ce_left + 1.0}] -1.6 2
pin vcasc metal1 [expr {$vcasc_x + 2.3}] [expr {$q2_y - 1.6}] [expr {$vcasc_x + 4.0}] [expr {$q2_y - 1.1}] 3
pin vbn metal1 [expr {$gate_left + 0.4}] [expr {$bleed_top + 0.4}] [expr {$gate_left + 2.0}] [expr {$bleed_top + 0.85}] 4
pin vddl metal1 [expr {$clamp_source + 0.5}] [expr {$clamp_y + 0.6}] [expr {$clamp_source + 1.9}] [expr {$clamp_y + 1.4}] 5
pin bias_enb metal1 [expr {$c8_x - 0.55}] [expr {$clamp_top + 1.0}] [expr {$c8_x + 0.05}] [expr {$clamp_top + 2.0}] 6
pin vss metal1 [expr {$vss_left + 0.2}] [expr {$bus_bottom + 0.2}] [expr {$vss_left + 2.0}] [expr {$bus_top - 0.2}] 7
pin nq metal1 -1.6 1.1 -1.3 2.6 8

gds write build/gds/shaper.gds
quit -noprompt
