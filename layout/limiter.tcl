drc off
source layout/common.tcl

# SIZES (um)
set load1_width 2         ;# R1, R2, rsil 134 ohm, lying along the pair
set load1_length 37.2
set load2_width 4         ;# R6, R7, rppd part of the pair 2 loads
set load2_length 0.65
set load2s_width 2        ;# R6S, R7S, rsil part
set load2s_length 17.4
set sink1_width 2         ;# R10, R11, 75 ohm
set sink1_length 0.5
set sink2_width 4         ;# R12, R13, 185 ohm
set sink2_length 2.5
set vcb_width 0.5         ;# RB
set vcb_length 8
set ce2_width 8           ;# RC
set ce2_length 1
set release_width 0.5     ;# R8, R9, 20 k
set release_length 40
set tail1_fingers 40      ;# M1, M9, M10, 20 um fingers
set sink_fingers 20       ;# M2, M3
set tail2_fingers 80      ;# M6
set steer_width 100       ;# M4, M5
set steer_fingers 4
set finger_width 20
set cb_side 20
set c2_side 14            ;# C2, C3
set cc_side 58
set cvbt_width 64          ;# CVBT over M6
set cvbt_length 18

kit_devices build/gds/limiter_devices.gds [list \
    lim_q1=npn13G2:Nx=1 \
    lim_q3=npn13G2:Nx=1,rotate=180 \
    lim_q5=npn13G2:Nx=3 \
    lim_q9=npn13G2:Nx=2 \
    lim_q11=npn13G2:Nx=8 \
    lim_q7=npn13G2:Nx=5,rotate=180 \
    lim_r1=rsil:w=${load1_width}u,l=${load1_length}u,rotate=90 \
    lim_r6=rppd:w=${load2_width}u,l=${load2_length}u,b=0 \
    lim_r6s=rsil:w=${load2s_width}u,l=${load2s_length}u,rotate=90 \
    lim_r10=rppd:w=${sink1_width}u,l=${sink1_length}u,b=0 \
    lim_r12=rppd:w=${sink2_width}u,l=${sink2_length}u,b=0 \
    lim_rb=rppd:w=${vcb_width}u,l=${vcb_length}u,b=0 \
    lim_rc=rppd:w=${ce2_width}u,l=${ce2_length}u,b=0 \
    lim_r8=rppd:w=${release_width}u,l=${release_length}u,b=0 \
    lim_m1=nmosHV:w=[expr {$tail1_fingers * $finger_width}]u,l=0.5u,ng=$tail1_fingers \
    lim_m2=nmosHV:w=[expr {$sink_fingers * $finger_width}]u,l=0.5u,ng=$sink_fingers \
    lim_m4=nmosHV:w=${steer_width}u,l=0.45u,ng=$steer_fingers \
    lim_m6=nmosHV:w=[expr {$tail2_fingers * $finger_width}]u,l=0.5u,ng=$tail2_fingers \
    lim_mb=nmosHV:w=20u,l=0.5u,ng=1 \
    lim_m8=nmosHV:w=20u,l=0.45u,ng=1 \
    lim_m7=pmosHV:w=40u,l=0.45u,ng=2 \
    lim_mt=pmosHV:w=1u,l=4u,ng=1 \
    lim_cb=cmim:w=${cb_side}u,l=${cb_side}u \
    lim_c2=cmim:w=${c2_side}u,l=${c2_side}u \
    lim_cc=cmim:w=${cc_side}u,l=${cc_side}u \
    lim_tap=ptap1:w=1u,l=1u \
    lim_ntap=ntap1:w=1u,l=1u \
    lim_mbl=nmosHV:w=2u,l=4u,ng=1 \
    lim_m8b=nmosHV:w=40u,l=0.45u,ng=2 \
    lim_mgn1=nmosHV:w=4u,l=0.45u,ng=1 \
    lim_mgn2=nmosHV:w=6u,l=0.45u,ng=1 \
    lim_mdn=nmosHV:w=2u,l=0.45u,ng=1 \
    lim_mgp1=pmosHV:w=8u,l=0.45u,ng=1 \
    lim_mgp2=pmosHV:w=24u,l=0.45u,ng=2 \
    lim_mdp=pmosHV:w=4u,l=1.5u,ng=1 \
    lim_cvbt=cmim:w=${cvbt_width}u,l=${cvbt_length}u]
load limiter -force

# FLOORPLAN (y)
# One npn13G2 row at y 0, with metal3 tracks above (collectors) and below (bases),
# the loads under the vcca rail at the top, and the sinks over the vss strap at the bottom.
set rail_bottom 18.0
set rail_top 20.0
set resistor_top 16.5
set row_y -45.0
set steer_y -42.5
set vss_bottom [expr {$row_y - 1.6}]
set vss_top [expr {$row_y - 0.5}]
set sink_top [expr {$row_y + $finger_width}]
set emitter_row_top -14.0
set vbn_y -20.0                ;# gate tracks over the sinks
set vbt_y -21.3
set ga_y -15.2
set gb_y -16.5
set m8s_y -21.3               ;# M8 drain to M8B, on the vbt level right of M6
set t2en_y 16.9

proc top_track {k} { expr {4.6 + 1.3 * $k} }
proc bottom_track {k} { expr {-5.3 - 1.3 * $k} }
proc track {y x1 x2} { wire metal3 $x1 $y $x2 [expr {$y + 0.7}] }

# A riser 0.7 wide from a terminal at y1 to a track at y2, with its stack at the track.
proc riser {name x y1 y2 {layer metal1}} {
    if {$y2 >= $y1} {
        wire $layer $x $y1 [expr {$x + 0.7}] [expr {$y2 + 0.7}]
    } else {
        wire $layer $x $y2 [expr {$x + 0.7}] $y1
    }
    stack $name $layer metal3 $x $y2
}
proc lead {name x y1 y2} { riser $name $x $y1 $y2 metal2 }

# NPN13G2
# left is the left edge of the collector metal, which spans 1.85 Nx; a flipped cell
# (rotate=180) has its base on top and its collector at the bottom.
proc npn {instance cell nx left flip} {
    if {$flip} {
        place $instance $cell [expr {$left + 1.85 * $nx - 0.925}] 0
    } else {
        place $instance $cell [expr {$left + 0.925}] 0
    }
}
proc collector_y {nx flip} {
    set span [expr {$nx == 1 ? {1.01 1.25} : {1.02 1.46}}]
    if {$flip} { return [list [expr {-[lindex $span 1]}] [expr {-[lindex $span 0]}]] }
    return $span
}

# Row-end dummy with collector, base and emitter joined on a side bar and tied to a substrate tap
proc dummy {instance cell nx left side} {
    npn $instance $cell $nx $left 0
    set right [expr {$left + 1.85 * $nx}]
    if {$side eq "left"} {
        set bar [expr {$left - 0.775}]
        set tap [expr {$left - 3.9}]
        wire metal1 $bar -1.26 [expr {$left + 0.025}] -1.02
        wire metal1 $bar 1.01 [expr {$left + 0.1}] 1.25
        wire metal1 $tap -0.3 [expr {$left + 0.8}] 0.3
    } else {
        set bar [expr {$right + 0.325}]
        set tap [expr {$right + 2.9}]
        wire metal1 [expr {$right - 0.025}] -1.26 [expr {$bar + 0.45}] -1.02
        wire metal1 [expr {$right - 0.1}] 1.01 [expr {$bar + 0.45}] 1.25
        wire metal1 [expr {$right - 0.8}] -0.3 [expr {$tap + 1.0}] 0.3
    }
    wire metal1 $bar -1.26 [expr {$bar + 0.45}] 1.25
    place ${instance}_tap lim_tap $tap -0.5
}

# MOS FINGERS
# Drains (odd fingers) go up through via1 columns to a metal2 plate over the device, and
# sources (even fingers) run down into a metal1 strap below it. The gate is a poly strip
# above the diffusion with a contact on every gate and a metal1 line over them.
proc fingers {instance cell x y ng length width {via_from 0.5}} {
    set pitch [expr {$length + 0.38}]
    set right [expr {$x + $ng * $pitch + 0.3}]
    set top [expr {$y + $width}]
    place $instance $cell $x $y
    for {set finger 1} {$finger <= $ng} {incr finger 2} {
        set left [expr {$x + $finger * $pitch - 0.02}]
        wire via1 $left [expr {$y + $via_from}] [expr {$left + 0.34}] [expr {$top - 0.5}]
    }
    for {set finger 0} {$finger <= $ng} {incr finger 2} {
        set left [expr {$x + 0.07 + $finger * $pitch}]
        wire metal1 $left [expr {$y - 0.7}] [expr {$left + 0.16}] $y
    }
    wire poly [expr {$x + 0.2}] [expr {$top + 0.18}] [expr {$right - 0.2}] [expr {$top + 0.95}]
    for {set finger 0} {$finger < $ng} {incr finger 2} {
        set centre [expr {$x + 0.34 + $finger * $pitch + $length / 2.0}]
        wire pc [expr {$centre - 0.23}] [expr {$top + 0.4}] [expr {$centre + 0.23}] [expr {$top + 0.86}]
    }
    wire metal1 [expr {$x + 0.2}] [expr {$top + 0.33}] [expr {$right - 0.2}] [expr {$top + 0.93}]
    return $right
}
proc drain_plate {x1 y1 x2 y2} { wire metal2 $x1 $y1 $x2 $y2 }

# PAIR 1
# Units run D A B B A A B D (A = Q1, B = Q2), so both sides share one centroid to a third of a pitch.
set pair1 {{xqd1 d} {xq1a a} {xq2a b} {xq2b b} {xq1b a} {xq1c a} {xq2c b} {xqd2 d}}
set pair1_pitch 7.2
set pair1_x0 7.5
set index 0
foreach unit $pair1 {
    lassign $unit name side
    set x [expr {$pair1_x0 + $index * $pair1_pitch}]
    set left [expr {$x - 0.925}]
    if {$side eq "d"} {
        dummy $name lim_q1 1 $left [expr {$index == 0 ? "left" : "right"}]
    } else {
        npn $name lim_q1 1 $left 0
        set column [expr {$x - 0.35}]
        riser v${name}c $column 1.1 [top_track [expr {$side eq "a" ? 0 : 1}]]
        riser v${name}b $column -1.1 [bottom_track [expr {$side eq "a" ? 0 : 1}]]
    }
    incr index
}
set pair1_left [expr {$pair1_x0 + $pair1_pitch - 0.925}]
set pair1_right [expr {$pair1_x0 + 6 * $pair1_pitch + 0.925}]
set pair1_centre [expr {$pair1_x0 + 3.5 * $pair1_pitch}]
wire metal2 $pair1_left -0.785 $pair1_right 0.77
tag t1 metal2 [expr {$pair1_left + 0.2}] -0.6 [expr {$pair1_left + 1.0}] 0.6

# Loads R1 and R2 over the pair, lying along it in two rows, R2 set left so that each end
# has a clear way: the left ends rise to the vcca rail and the right ends drop to their tracks.
# A cell turned by 90 degrees has its body from x - length to x and its contact heads just
# outside both ends.
set r1_right [expr {$pair1_centre + $load1_length / 2.0}]
set r2_right [expr {$r1_right - 2.5}]
set r1_y 14.0
set r2_y 10.5
place xr1 lim_r1 $r1_right $r1_y
place xr2 lim_r1 $r2_right $r2_y
foreach name {xr1 xr2} right [list $r1_right $r2_right] y [list $r1_y $r2_y] track {0 1} {
    set head [expr {$right - $load1_length - 0.33}]
    wire metal1 [expr {$head - 0.45}] [expr {$y + 0.02}] [expr {$head + 0.26}] [expr {$rail_bottom + 0.9}]
    stack v${name}r metal1 metal3 [expr {$head - 0.45}] [expr {$rail_bottom + 0.2}]
    riser v${name}t [expr {$right + 0.07}] [expr {$y + 1.98}] [top_track $track]
}

# EF 1
# Flipped cells, so each base rises to its collector track and each collector runs up
# beside the cell to the rail.
set ef1_x {68.5 75.7}
foreach name {xq3 xq4} x $ef1_x track {1 0} {
    set left [expr {$x - 0.925}]
    npn $name lim_q3 1 $left 1
    riser v${name}b [expr {$x - 0.35}] 1.1 [top_track $track]
    wire metal1 [expr {$x + 0.8}] -1.25 [expr {$x + 2.8}] -1.01
    wire metal1 [expr {$x + 2.1}] -1.25 [expr {$x + 2.8}] [expr {$rail_bottom + 0.7}]
    stack v${name}c metal1 metal3 [expr {$x + 2.1}] [expr {$rail_bottom + 0.2}]
}
track [top_track 0] [expr {$pair1_x0 + $pair1_pitch - 0.35}] [expr {[lindex $ef1_x 1] + 0.35}]
track [top_track 1] [expr {$pair1_x0 + 2 * $pair1_pitch - 0.35}] [expr {[lindex $ef1_x 0] + 0.35}]
track [bottom_track 0] 0.5 [expr {$pair1_x0 + 5 * $pair1_pitch + 0.35}]
track [bottom_track 1] 0.5 [expr {$pair1_x0 + 6 * $pair1_pitch + 0.35}]

# PAIR 2
# D Q5a Q6a Q6b Q5b D: an exact common centroid.
set pair2 {{xqd3 d} {xq5a a} {xq6a b} {xq6b b} {xq5b a} {xqd4 d}}
set pair2_pitch 11.0
set pair2_x0 87.4
set index 0
foreach unit $pair2 {
    lassign $unit name side
    set x [expr {$pair2_x0 + $index * $pair2_pitch}]
    set left [expr {$x - 0.925}]
    if {$side eq "d"} {
        dummy $name lim_q5 3 $left [expr {$index == 0 ? "left" : "right"}]
    } else {
        npn $name lim_q5 3 $left 0
        set column [expr {$x + 1.5}]
        riser v${name}c $column 1.2 [top_track [expr {$side eq "a" ? 0 : 4}]]
        riser v${name}b $column -1.1 [bottom_track [expr {$side eq "a" ? 2 : 3}]]
    }
    incr index
}
set pair2_left [expr {$pair2_x0 + $pair2_pitch - 0.925}]
set pair2_right [expr {$pair2_x0 + 4 * $pair2_pitch + 4.625}]
wire metal2 $pair2_left -0.785 $pair2_right 0.77
tag e2 metal2 [expr {$pair2_left + 0.2}] -0.6 [expr {$pair2_left + 1.0}] 0.6

# e2 drops in the centre gap to its own track, which runs left to M4
set e2_drop [expr {$pair2_x0 + 2.5 * $pair2_pitch + 1.85 - 0.35}]
lead ve2 $e2_drop 0 [bottom_track 5]

# DUMP PAIR AND DIODE
set q9_x 157.0
set q10_x 166.0
set q13_x 175.0
foreach name {xq9 xq10} x [list $q9_x $q10_x] track {2 3} {
    npn $name lim_q9 2 [expr {$x - 0.925}] 0
    riser v${name}c [expr {$x + 0.575}] 1.2 [top_track 5]
    riser v${name}b [expr {$x + 0.575}] -1.1 [bottom_track $track]
}
wire metal2 [expr {$q9_x - 0.925}] -0.785 [expr {$q10_x + 2.775}] 0.77
set e2d_drop [expr {($q9_x + 2.775 + $q10_x - 0.925) / 2.0 - 0.35}]
lead ve2d $e2d_drop 0 [bottom_track 6]

# Q13 with its base tied to the collector at the side and its emitter lifted to the cd track
npn xq13 lim_q9 2 [expr {$q13_x - 0.925}] 0
set q13_left [expr {$q13_x - 0.925}]
set q13_right [expr {$q13_x + 2.775}]
wire metal1 [expr {$q13_left - 0.775}] -1.26 [expr {$q13_left - 0.325}] 1.46
wire metal1 [expr {$q13_left - 0.775}] -1.26 [expr {$q13_left + 0.025}] -1.02
wire metal1 [expr {$q13_left - 0.775}] 1.02 [expr {$q13_left + 0.7}] 1.46
wire metal1 $q13_left 1.02 [expr {$q13_left + 0.7}] [expr {$rail_bottom + 0.7}]
stack vxq13c metal1 metal3 $q13_left [expr {$rail_bottom + 0.2}]
lead vxq13e [expr {$q13_right - 0.75}] 0 [top_track 5]
track [top_track 5] [expr {$q9_x + 0.575}] $q13_right

# CASCODES Q11 AND Q12
# Two collector risers each; the emitter lifts to the k2 track between them.
# k2p and c2p run three tracks away from k2n and c2n. Side by side, the coupling of each
# pair swings at twice the signal and slowed the outp edge by about 5 ps at cold_slow_high.
set q11_x 187.0
set q12_x 207.5
foreach name {xq11 xq12} x [list $q11_x $q12_x] track {0 4} collector {2 5} {
    npn $name lim_q11 8 [expr {$x - 0.925}] 0
    foreach offset {2.775 10.175} n {1 2} {
        riser v${name}c$n [expr {$x + $offset - 0.35}] 1.2 [top_track $collector]
        riser v${name}b$n [expr {$x + $offset - 0.35}] -1.1 [bottom_track 4]
    }
    lead v${name}e [expr {$x + 6.475 - 0.35}] 0 [top_track $track]
}
track [top_track 0] [expr {$pair2_x0 + $pair2_pitch + 1.5}] [expr {$q11_x + 6.825}]
track [top_track 4] [expr {$pair2_x0 + 2 * $pair2_pitch + 1.5}] [expr {$q12_x + 6.825}]
track [bottom_track 2] [expr {[lindex $ef1_x 0] - 0.35}] [expr {$q9_x + 1.275}]
track [bottom_track 3] [expr {[lindex $ef1_x 1] - 0.35}] [expr {$q10_x + 1.275}]

# Loads over the cascodes
# Each rppd drops from the rail onto one head of its rsil, which lies along the row: R6S runs
# left under the Q13 collector lead and R7S right towards EF 2, each ending in a riser to its track.
set load2_y [expr {$resistor_top - $load2_length}]
set load2s_y 12.3
set r6_x [expr {$q11_x + 4.0}]
set r7_x [expr {$q12_x + 4.0}]
place xr6 lim_r6 $r6_x $load2_y
place xr7 lim_r6 $r7_x $load2_y
set r6s_right [expr {$r6_x + 0.2}]
set r7s_right [expr {$r7_x + 0.83 + $load2s_length}]
place xr6s lim_r6s $r6s_right $load2s_y
place xr7s lim_r6s $r7s_right $load2s_y
foreach x [list $r6_x $r7_x] {
    wire metal1 [expr {$x + 0.06}] [expr {$load2s_y + 0.02}] [expr {$x + 0.76}] [expr {$load2_y - 0.13}]
}
set r6s_end [expr {$r6s_right - $load2s_length - 0.77}]
riser vxr6s $r6s_end [expr {$load2s_y + 1.98}] [top_track 2]
riser vxr7s [expr {$r7s_right + 0.07}] [expr {$load2s_y + 1.98}] [top_track 5]

# EF 2
# Q7a Q7b then Q8a Q8b, flipped, with one collector strap under all four. Each side's
# emitters share a strap, and its output leaves up on metal4 from the strap's centre.
set ef2_left {230.0 244.6 260.8 275.4}
set ef2_span [expr {1.85 * 5}]
foreach name {xq7a xq7b xq8a xq8b} left $ef2_left track {5 5 2 2} {
    npn $name lim_q7 5 $left 1
    riser v${name}b [expr {$left + 4.275}] 1.1 [top_track $track]
}
set ef2_first [lindex $ef2_left 0]
set ef2_last [expr {[lindex $ef2_left 3] + $ef2_span}]
wire metal1 [expr {$ef2_first - 1.5}] -1.46 [expr {$ef2_last + 1.5}] -1.02
riser vce2a [expr {$ef2_first - 1.5}] -1.3 [top_track 4]
riser vce2b [expr {$ef2_last + 0.8}] -1.3 [top_track 4]
set outputs {}
foreach net {outp outn} first {0 2} {
    set left [lindex $ef2_left $first]
    set next [lindex $ef2_left [expr {$first + 1}]]
    wire metal2 $left -0.77 [expr {$next + $ef2_span}] 0.785
    set column [expr {($left + $ef2_span + $next) / 2.0 - 0.35}]
    lappend outputs $column
    stack v${net}up metal2 metal4 $column -0.35
}
track [top_track 2] $r6s_end [expr {[lindex $ef2_left 3] + 4.975}]
track [top_track 5] [expr {$q12_x + 2.425}] [expr {[lindex $ef2_left 1] + 4.975}]

# EMITTER RESISTORS
# R10, R11 under EF 1 and R12, R13 under EF 2, each fed from the top by its emitter lead.
set r10_y [expr {$emitter_row_top - $sink1_length}]
set r12_y [expr {$emitter_row_top - $sink2_length}]
set resistors [list \
    [list xr10 lim_r10 [expr {[lindex $ef1_x 0] - 1.0}] $r10_y [expr {[lindex $ef1_x 0] - 0.35}] $sink1_width] \
    [list xr11 lim_r10 [expr {[lindex $ef1_x 1] - 1.0}] $r10_y [expr {[lindex $ef1_x 1] - 0.35}] $sink1_width] \
    [list xr12 lim_r12 [expr {[lindex $outputs 0] - 1.65}] $r12_y [lindex $outputs 0] $sink2_width] \
    [list xr13 lim_r12 [expr {[lindex $outputs 1] - 1.65}] $r12_y [lindex $outputs 1] $sink2_width]]
foreach entry $resistors {
    lassign $entry name cell rx ry column rw
    place $name $cell $rx $ry
    set plus [expr {$emitter_row_top + 0.13}]
    wire metal2 $column [expr {$plus - 0.1}] [expr {$column + 0.7}] 0
    stack v${name}p metal1 metal2 $column [expr {$plus - 0.1}]
    set minus [expr {$ry - 0.43}]
    stack v${name}m metal1 metal2 $column [expr {$minus - 0.27}]
    wire metal2 $column $sink_top [expr {$column + 0.7}] [expr {$minus + 0.43}]
}
stack vf1p metal2 metal3 [expr {[lindex $ef1_x 0] - 0.35}] [bottom_track 2]
stack vf1n metal2 metal3 [expr {[lindex $ef1_x 1] - 0.35}] [bottom_track 3]

# MOS ROW
set m1_x [expr {$pair1_centre - ($tail1_fingers * 0.88 + 0.3) / 2.0}]
set m2_x 53.0
set m3_x 73.0
set m4_x 94.0
set m5_x 99.5
set m6_x 106.0
set m9_x 224.0
set m10_x 262.0
set mb_x 302.0
set m8_x 305.0
set m7_x 310.0

# Tail 1 and the sinks on vbn
foreach entry [list [list xm1 lim_m1 $m1_x $tail1_fingers] [list xm2 lim_m2 $m2_x $sink_fingers] \
        [list xm3 lim_m2 $m3_x $sink_fingers] [list xm9 lim_m1 $m9_x $tail1_fingers] \
        [list xm10 lim_m1 $m10_x $tail1_fingers]] {
    lassign $entry name cell x ng
    set right [fingers $name $cell $x $row_y $ng 0.5 $finger_width]
    drain_plate $x [expr {$row_y + 0.5}] $right $sink_top
    riser v${name}g [expr {$x + 0.2}] [expr {$sink_top + 0.33}] $vbn_y
}
wire metal2 [expr {$pair1_centre - 0.7}] $sink_top [expr {$pair1_centre + 0.7}] 0

# Tail 2 on vbt with t2 on its drain plate
set m6_right [fingers xm6 lim_m6 $m6_x $row_y $tail2_fingers 0.5 $finger_width]
drain_plate $m6_x [expr {$row_y + 0.5}] $m6_right $sink_top
riser vxm6g [expr {$m6_x + 0.2}] [expr {$sink_top + 0.33}] $vbt_y
tag t2 metal2 [expr {$m6_x + 2.0}] [expr {$row_y + 2.0}] [expr {$m6_x + 3.0}] [expr {$row_y + 3.0}]

# Steering M4 and M5 with sources on a t2 strap into the M6 plate
set steer_top [expr {$steer_y + $steer_width / $steer_fingers}]
foreach name {xm4 xm5} x [list $m4_x $m5_x] gate [list $ga_y $gb_y] {
    set right [fingers $name lim_m4 $x $steer_y $steer_fingers 0.45 [expr {$steer_width / $steer_fingers}] 1.5]
    drain_plate $x [expr {$steer_y + 1.0}] $right $steer_top
    riser v${name}g [expr {$x + 0.2}] [expr {$steer_top + 0.33}] $gate
}
set t2_bottom [expr {$steer_y - 1.6}]
set t2_top [expr {$steer_y - 0.5}]
wire metal1 [expr {$m4_x + 0.07}] $t2_bottom [expr {$m5_x + 3.55}] $t2_top
wire metal2 [expr {$m4_x + 0.07}] $t2_bottom [expr {$m6_x + 1.0}] $t2_top
wire via1 [expr {$m4_x + 0.17}] [expr {$t2_bottom + 0.1}] [expr {$m5_x + 3.45}] [expr {$t2_top - 0.1}]
set e2_column [expr {$m4_x + 1.5}]
set e2d_column [expr {$m5_x + 2.1}]
track [bottom_track 5] $e2_column [expr {$e2_drop + 0.7}]
track [bottom_track 6] $e2d_column [expr {$e2d_drop + 0.7}]
lead ve2m4 $e2_column [expr {$steer_top - 1.0}] [bottom_track 5]
lead ve2dm5 $e2d_column [expr {$steer_top - 1.0}] [bottom_track 6]

# VSS STRAP
# Sources of every nmos and the substrate taps below it
set vss_left [expr {$m1_x - 2.0}]
set vss_right [expr {$m8_x + 1.5}]
wire metal1 $vss_left $vss_bottom $vss_right $vss_top
wire metal2 $vss_left $vss_bottom $vss_right $vss_top
wire via1 [expr {$vss_left + 0.1}] [expr {$vss_bottom + 0.1}] [expr {$vss_right - 0.1}] [expr {$vss_top - 0.1}]
set tap_index 0
for {set x [expr {$vss_left + 1.0}]} {$x < $vss_right - 1.0} {set x [expr {$x + 20.0}]} {
    place xtap$tap_index lim_tap $x [expr {$vss_bottom - 1.6}]
    wire metal1 [expr {$x + 0.08}] [expr {$vss_bottom - 1.0}] [expr {$x + 0.92}] $vss_bottom
    incr tap_index
}

# RIGHT BLOCK
# MB, RB and CB hold vcb. M7, M8, R8, R9, C2 and C3 release tail 2.
set mb_right [fingers xmb lim_mb $mb_x $row_y 1 0.5 $finger_width]
set mb_drain [expr {$mb_x + 0.83}]
lead vxmbd $mb_drain [expr {$row_y + 0.5}] [bottom_track 4]
wire metal1 [expr {$mb_x - 1.0}] [expr {$sink_top + 0.33}] [expr {$mb_x + 0.5}] [expr {$sink_top + 0.93}]
riser vxmbg [expr {$mb_x - 1.0}] [expr {$sink_top + 0.33}] $vbn_y

set rb_x [expr {$mb_x + 2.0}]
set rb_y [expr {$resistor_top - $vcb_length}]
place xrb lim_rb $rb_x $rb_y
riser vxrb $rb_x [expr {$rb_y - 0.13}] [bottom_track 4]

set m8_right [fingers xm8 lim_m8 $m8_x $row_y 1 0.45 $finger_width]
set m8_drain [expr {$m8_x + 0.78}]
lead vxm8d $m8_drain [expr {$row_y + 0.5}] $m8s_y
set spine_x [expr {$m8_x - 0.8}]
wire metal1 $spine_x [expr {$sink_top + 0.33}] [expr {$m8_x + 0.5}] [expr {$sink_top + 0.93}]
stack vt2en metal1 metal4 $spine_x [expr {$sink_top + 0.33}]

set m7_right [fingers xm7 lim_m7 $m7_x $row_y 2 0.45 $finger_width 1.5]
set m7_drain [expr {$m7_x + 0.81}]
lead vxm7d $m7_drain [expr {$row_y + 1.5}] $ga_y
wire metal1 [expr {$m7_x + 0.07}] $vss_bottom [expr {$m7_x + 1.89}] $vss_top
set ntap_x [expr {$m7_x + 3.6}]
# The well tap sits at mid height, so every part of the well is within 20 um of it (LU.a).
set ntap_y [expr {$row_y + $finger_width / 2.0 - 0.5}]
place xntap lim_ntap $ntap_x $ntap_y
wire metal1 [expr {$m7_x + 1.5}] $vss_bottom [expr {$ntap_x + 0.92}] $vss_top
wire metal1 [expr {$ntap_x + 0.08}] $vss_bottom [expr {$ntap_x + 0.92}] [expr {$ntap_y + 0.9}]
wire nwell [expr {$m7_x - 0.62}] [expr {$vss_bottom - 0.3}] [expr {$ntap_x + 1.24}] [expr {$sink_top + 0.62}]
set m7_vcca [expr {$ntap_x + 0.15}]
stack vxm7s metal1 metal4 $m7_vcca $vss_bottom
wire metal4 $m7_vcca $vss_bottom [expr {$m7_vcca + 0.7}] [expr {$rail_bottom + 0.9}]
stack vxm7r metal3 metal4 $m7_vcca [expr {$rail_bottom + 0.2}]
set t2enb_x [expr {$m7_x + 2.3}]
wire metal1 [expr {$m7_right - 0.5}] [expr {$sink_top + 0.33}] [expr {$t2enb_x + 0.7}] [expr {$sink_top + 0.93}]
stack vt2enb metal1 metal4 $t2enb_x [expr {$sink_top + 0.33}]

# R8 and R9 beside M7, fed at their bottom ends by ga and gb
set r8_x [expr {$ntap_x + 3.0}]
set r9_x [expr {$r8_x + 2.0}]
set release_y [expr {$row_y + 2.0}]
set release_top [expr {$release_y + $release_length}]
place xr8 lim_r8 $r8_x $release_y
place xr9 lim_r8 $r9_x $release_y
set ga_low [expr {$row_y + 0.6}]
wire metal2 $m7_drain $ga_low [expr {$r8_x + 0.6}] [expr {$ga_low + 1.0}]
stack vxr8m metal1 metal2 [expr {$r8_x - 0.1}] $ga_low
wire metal1 [expr {$r8_x + 0.02}] $ga_low [expr {$r8_x + 0.48}] [expr {$release_y - 0.13}]
# gb reaches R9 and C3 from its track on a lead beside R9, clear of the vss strap.
set gb_low [expr {$row_y - 0.6}]
set gb_column [expr {$r9_x + 1.0}]
lead vgb9 $gb_column $gb_low $gb_y
stack vxr9m metal1 metal2 [expr {$r9_x - 0.1}] $gb_low
wire metal1 [expr {$r9_x + 0.02}] $gb_low [expr {$r9_x + 0.48}] [expr {$release_y - 0.13}]

# t2en and t2enb to the resistor tops
set t2en_low [expr {$release_top + 0.03}]
stack vt2en8 metal3 metal4 $spine_x $t2en_low
track $t2en_low $spine_x [expr {$r8_x + 0.6}]
stack vxr8p metal1 metal3 [expr {$r8_x - 0.1}] $t2en_low
set t2enb_low [expr {$release_top + 1.3}]
wire metal4 $t2enb_x [expr {$sink_top + 0.33}] [expr {$t2enb_x + 0.7}] [expr {$t2enb_low + 0.7}]
stack vt2enb9 metal3 metal4 $t2enb_x $t2enb_low
track $t2enb_low $t2enb_x [expr {$r9_x + 0.6}]
stack vxr9p metal1 metal3 [expr {$r9_x - 0.1}] $t2enb_low
wire metal1 [expr {$r9_x + 0.02}] [expr {$release_top + 0.13}] [expr {$r9_x + 0.48}] [expr {$t2enb_low + 0.1}]

# Capacitors with their bottom plates on one metal5 spine to the vss strap
set cap_x [expr {$r9_x + 7.0}]
set c3_y [expr {$row_y + 1.0}]
set c2_y [expr {$c3_y + $c2_side + 2.0}]
set cb_y [expr {$c2_y + $c2_side + 2.5}]
set cc_x [expr {$cap_x + $cb_side + 7.0}]
set cc_y $row_y
place xc3 lim_c2 $cap_x $c3_y
place xc2 lim_c2 $cap_x $c2_y
place xcb lim_cb $cap_x $cb_y
place xcc lim_cc $cc_x $cc_y
set plate_spine [expr {$cap_x + $c2_side - 1.0}]
wire metal5 $plate_spine [expr {$vss_bottom - 1.0}] [expr {$plate_spine + 1.0}] [expr {$cb_y + $cb_side + 0.6}]
set vss_stack [expr {$mb_x - 2.5}]
stack vxcaps metal2 metal5 $vss_stack $vss_bottom
wire metal5 $vss_stack [expr {$vss_bottom - 1.0}] [expr {$cc_x + 2.0}] [expr {$vss_bottom + 0.7}]
wire metal5 [expr {$cc_x - 1.0}] [expr {$vss_bottom - 1.0}] [expr {$cc_x + 2.0}] [expr {$cc_y + 1.0}]

# ga and gb top plates on TopMetal1 from stacks left of the plates
set lead_x [expr {$cap_x - 3.0}]
stack vc2 metal3 metal6 $lead_x $ga_y
wire metal6 $lead_x $ga_y [expr {$cap_x + 3.0}] [expr {$ga_y + 2.1}]
track $ga_y [expr {$m4_x + 0.2}] [expr {$lead_x + 1.0}]
stack vc3 metal2 metal6 $lead_x $gb_low
wire metal6 $lead_x $gb_low [expr {$cap_x + 3.0}] [expr {$gb_low + 2.1}]
wire metal2 [expr {$r9_x - 0.1}] $gb_low [expr {$lead_x + 1.0}] [expr {$gb_low + 0.7}]
track $gb_y [expr {$m5_x + 0.2}] [expr {$gb_column + 0.7}]

set vcb_stack [expr {$rb_x + 1.3}]
stack vcb metal3 metal6 $vcb_stack [bottom_track 4]
wire metal6 $vcb_stack [bottom_track 4] [expr {$cap_x + 3.0}] [expr {[bottom_track 4] + 2.1}]
track [bottom_track 4] [expr {$q11_x + 2.425}] [expr {$vcb_stack + 1.0}]

# RC above EF 2 and the CC top plate at the end of the ce2 track
set rc_x [expr {$ef2_last + 5.0}]
set rc_y [expr {$resistor_top - $ce2_length}]
place xrc lim_rc $rc_x $rc_y
riser vxrc $rc_x [expr {$rc_y - 0.13}] [top_track 4]
set ce2_stack [expr {$cc_x - 3.0}]
stack vcc metal3 metal6 $ce2_stack [top_track 4]
wire metal6 $ce2_stack [top_track 4] [expr {$cc_x + 3.0}] [expr {[top_track 4] + 2.1}]
track [top_track 4] [expr {$ef2_first - 1.5}] [expr {$ce2_stack + 1.0}]

# OUTPUT TIES MTP AND MTN
# Each sits beside its output lead in its own well with a tap, with its gate on t2en.
set tie_y 13.6
set cell_top [expr {$rail_top + 1.5}]
foreach name {xmtp xmtn} column $outputs {
    set x [expr {$column + 2.5}]
    place $name lim_mt $x $tie_y
    wire metal1 [expr {$column + 0.7}] [expr {$tie_y + 0.1}] [expr {$x + 0.23}] [expr {$tie_y + 0.9}]
    stack v${name}d metal1 metal4 $column $tie_y
    wire metal1 [expr {$x + 4.45}] [expr {$tie_y + 0.1}] [expr {$x + 4.61}] $rail_bottom
    wire metal1 [expr {$x + 4.3}] [expr {$rail_bottom - 0.3}] [expr {$x + 6.9}] [expr {$rail_bottom + 0.9}]
    stack v${name}s metal1 metal3 [expr {$x + 4.3}] [expr {$rail_bottom + 0.2}]
    set tap [expr {$x + 5.6}]
    place ${name}_tap lim_ntap $tap $tie_y
    wire metal1 [expr {$tap + 0.08}] [expr {$tie_y + 0.5}] [expr {$tap + 0.92}] $rail_bottom
    wire nwell [expr {$x - 0.62}] [expr {$tie_y - 0.62}] [expr {$tap + 1.24}] [expr {$tie_y + 1.62}]
    wire poly [expr {$x + 0.34}] [expr {$tie_y + 1.18}] [expr {$x + 4.34}] [expr {$tie_y + 1.95}]
    wire pc [expr {$x + 0.5}] [expr {$tie_y + 1.4}] [expr {$x + 0.96}] [expr {$tie_y + 1.86}]
    wire metal1 [expr {$x + 0.43}] [expr {$tie_y + 1.33}] [expr {$x + 1.13}] $t2en_y
    stack v${name}g metal1 metal3 [expr {$x + 0.43}] $t2en_y
    wire metal4 $column -0.35 [expr {$column + 0.7}] $cell_top
}
track $t2en_y [expr {[lindex $outputs 0] + 2.93}] [expr {$spine_x + 0.7}]
stack vt2ent metal3 metal4 $spine_x $t2en_y
wire metal4 $spine_x [expr {$sink_top + 0.33}] [expr {$spine_x + 0.7}] [expr {$t2en_y + 0.7}]


# BLEEDS ON E2 AND E2D
# Each sits over M6 under its emitter lead, gate on vbn, source on its own substrate tap.
set bleed_y -22.8
set bleed_length 4
foreach name {xmbl1 xmbl2} column [list $e2_drop $e2d_drop] {
    set x [expr {$column - $bleed_length - 0.36}]
    fingers $name lim_mbl $x $bleed_y 1 $bleed_length 2
    wire metal2 $column [expr {$bleed_y + 0.5}] [expr {$column + 0.7}] 0
    riser v${name}g [expr {$x + 0.2}] [expr {$bleed_y + 2.33}] $vbn_y
    set tap [expr {$x - 2.3}]
    place ${name}_tap lim_tap $tap [expr {$bleed_y - 0.8}]
    wire metal1 [expr {$tap + 0.08}] [expr {$bleed_y - 0.7}] [expr {$x + 0.23}] [expr {$bleed_y - 0.35}]
    # source to the CVBT bottom plate below, which is vss
    stack v${name}s metal1 metal5 [expr {$x - 1.25}] [expr {$bleed_y - 0.7}]
    wire metal1 [expr {$tap + 0.08}] [expr {$bleed_y - 0.7}] [expr {$x - 0.55}] $bleed_y
    wire metal5 [expr {$x - 1.25}] -27.2 [expr {$x - 0.55}] [expr {$bleed_y - 0.2}]
}

# CVBT OVER M6
# Bottom plate down to the vss strap, top plate on TopMetal1 from a stack on the vbt track.
set cvbt_x 111.0
set cvbt_y -45.2
place xcvbt lim_cvbt $cvbt_x $cvbt_y
stack vcvbtb metal2 metal5 [expr {$cvbt_x + 1.0}] $vss_bottom
wire metal5 [expr {$cvbt_x + 1.0}] $vss_bottom [expr {$cvbt_x + 1.7}] [expr {$cvbt_y + 1.0}]
set cvbt_stack [expr {$m6_x + 1.8}]
stack vcvbtt metal3 metal6 $cvbt_stack [expr {$vbt_y - 1.5}]
wire metal6 $cvbt_stack [expr {$cvbt_y + $cvbt_length - 2.0}] [expr {$cvbt_x + 4.0}] [expr {$vbt_y + 0.6}]

# SUBSTRATE TIES ABOVE THE MOS ROW
# The nmos fingers are 20 um tall, so the taps under the vss strap leave their top ends
# more than 20 um from a tie (LU.b). A second row of taps sits between the gate lines and
# the vbt track, clear of the risers and leads, each lifted to a metal4 vss line that
# drops to the vss strap at both ends and meets the bleeds' source stacks on its way.
set tie_row_y -23.6
set tie_line_left 13.0
set tie_line_right [expr {$vss_stack + 0.7}]
foreach x {17.0 35.0 55.0 70.0 88.0 125.0 140.0 170.0 185.0 205.0 222.0 239.0 258.0 275.0 292.0} {
    set name xtie[expr {int($x)}]
    place $name lim_tap $x $tie_row_y
    stack v${name} metal1 metal4 [expr {$x + 0.15}] [expr {$tie_row_y + 0.15}]
}
wire metal4 $tie_line_left $tie_row_y $tie_line_right [expr {$tie_row_y + 1.0}]
stack vtiel metal2 metal4 $tie_line_left $vss_bottom
wire metal4 $tie_line_left $vss_bottom [expr {$tie_line_left + 0.7}] $tie_row_y
wire metal4 $vss_stack $vss_bottom $tie_line_right $tie_row_y

# HANDOVER BLOCK
# Right of CC: M8B, MNU, the ga and gab inverters and the t2done gate.
# Internal tracks run over the block only.
set gab_y -5.3
set gah_y -6.6
set done_y -7.9
set dn1_y -9.2
proc gate_left {name x top y} {
    wire metal1 [expr {$x - 1.0}] [expr {$top + 0.33}] [expr {$x + 0.5}] [expr {$top + 0.93}]
    riser $name [expr {$x - 1.0}] [expr {$top + 0.33}] $y
}

# MNU: source on ga from its strap, drain on the rail, gate on t2en
set mnu_x 418.0
fingers xmnu lim_m8 $mnu_x $row_y 1 0.45 $finger_width
wire metal1 [expr {$mnu_x - 2.0}] $vss_bottom [expr {$mnu_x + 0.23}] $vss_top
riser vxmnus [expr {$mnu_x - 2.0}] $vss_bottom $ga_y
gate_left vxmnug $mnu_x $sink_top $t2en_y
lead vxmnud [expr {$mnu_x + 0.78}] [expr {$row_y + 0.5}] [expr {$rail_bottom + 0.2}]

# M8B: strap on m8s, drain on gb, gate on gah
set m8b_x 422.0
set m8b_right [fingers xm8b lim_m8b $m8b_x $row_y 2 0.45 $finger_width]
wire metal1 [expr {$m8b_x - 1.7}] $vss_bottom $m8b_right $vss_top
riser vxm8bs [expr {$m8b_x - 1.7}] $vss_bottom $m8s_y
riser vxm8bg [expr {$m8b_x + 0.2}] [expr {$sink_top + 0.33}] $gah_y
drain_plate $m8b_x [expr {$row_y + 0.5}] $m8b_right $sink_top
lead vxm8bd [expr {$m8b_x + 1.2}] [expr {$row_y + 0.5}] $gb_y

# NMOS on a vss strap: MGN1, MGN2, MDN1, MDN2
set nmos_left 426.0
set nmos_right 440.0
wire metal1 $nmos_left $vss_bottom $nmos_right $vss_top
foreach entry [list [list xmgn1 lim_mgn1 428.0 4 $ga_y $gab_y] [list xmgn2 lim_mgn2 431.5 6 $gab_y $gah_y] \
        [list xmdn1 lim_mdn 435.0 2 $gb_y $done_y] [list xmdn2 lim_mdn 438.5 2 $gab_y $done_y]] {
    lassign $entry name cell x width gate drain
    fingers $name $cell $x $row_y 1 0.45 $width
    gate_left v${name}g $x [expr {$row_y + $width}] $gate
    lead v${name}d [expr {$x + 0.78}] [expr {$row_y + 0.5}] $drain
}
foreach x {427.0 433.0 439.0} n {0 1 2} {
    place xbtap$n lim_tap $x [expr {$vss_bottom - 1.6}]
    wire metal1 [expr {$x + 0.08}] [expr {$vss_bottom - 1.0}] [expr {$x + 0.92}] $vss_bottom
}
stack vblkvss metal1 metal5 [expr {$nmos_right - 0.8}] $vss_bottom
# A tap above M8B holds the top ends of MNU and M8B within 20 um of a tie (LU.b);
# its line runs down beside M8B to the block's vss strap.
set tie_x [expr {$m8b_right + 0.64}]
place xtieb lim_tap $tie_x $tie_row_y
wire metal1 [expr {$tie_x + 0.08}] $vss_bottom [expr {$tie_x + 0.92}] [expr {$tie_row_y + 0.9}]
wire metal1 [expr {$tie_x + 0.08}] $vss_bottom $nmos_left $vss_top
# under CC the line keeps 0.6 um from the plate (M5.f)
wire metal5 [expr {$cc_x + 1.0}] [expr {$vss_bottom - 1.4}] [expr {$cc_x + $cc_side + 2.0}] $vss_bottom
wire metal5 [expr {$cc_x + $cc_side + 1.0}] [expr {$vss_bottom - 1.4}] $nmos_right [expr {$vss_bottom + 0.7}]

# PMOS in one well: MGP1, MGP2, MDP1 on a vcca strap, MDP2 on dn1
set well_tap 452.0
set pmos_top [expr {$row_y + 12.0}]
foreach entry [list [list xmgp1 lim_mgp1 445.0 1 8 $ga_y $gab_y] [list xmgp2 lim_mgp2 448.5 2 12 $gab_y $gah_y] \
        [list xmdp1 lim_mdp 455.0 1 4 $gab_y $dn1_y 1.5] [list xmdp2 lim_mdp 460.0 1 4 $gb_y $done_y 1.5]] {
    lassign $entry name cell x ng width gate drain length
    if {$length eq ""} { set length 0.45 }
    set right [fingers $name $cell $x $row_y $ng $length $width]
    gate_left v${name}g $x [expr {$row_y + $width}] $gate
    if {$ng > 1} { drain_plate $x [expr {$row_y + 0.5}] $right [expr {$row_y + $width}] }
    lead v${name}d [expr {$x + $length + 0.36}] [expr {$row_y + 0.5}] $drain
}
wire metal1 444.5 $vss_bottom 456.3 $vss_top
wire metal1 458.0 $vss_bottom 460.3 $vss_top
riser vxmdp2s 458.0 $vss_bottom $dn1_y
set well_tap_y [expr {$row_y + 6.0 - 0.5}]
place xbntap lim_ntap $well_tap $well_tap_y
wire metal1 [expr {$well_tap + 0.08}] $vss_bottom [expr {$well_tap + 0.92}] [expr {$well_tap_y + 0.9}]
wire nwell 443.3 [expr {$vss_bottom - 0.3}] 463.2 [expr {$pmos_top + 0.62}]
stack vblkvcca metal1 metal4 [expr {$well_tap + 0.1}] $vss_bottom
wire metal4 [expr {$well_tap + 0.1}] $vss_bottom [expr {$well_tap + 0.8}] [expr {$rail_bottom + 0.9}]
stack vblkrail metal3 metal4 [expr {$well_tap + 0.1}] [expr {$rail_bottom + 0.2}]

# Block tracks and the lines brought over from the main row
set block_right 464.5
track $gab_y 428.5 455.0
track $gah_y 422.0 450.0
track $done_y 435.5 $block_right
track $dn1_y 456.5 458.7
track $ga_y [expr {$lead_x + 1.0}] 445.0
track $gb_y [expr {$gb_column + 0.7}] 459.7
track $m8s_y $m8_drain [expr {$m8b_x - 1.0}]
track $t2en_y [expr {$spine_x + 0.7}] $mnu_x

# VCCA RAIL
set vcca_stacks 0
set rail_right $block_right
wire metal3 0.5 $rail_bottom $rail_right $rail_top
foreach entry [list [list [expr {$q11_x + 4.0}] $load2_width] [list [expr {$q12_x + 4.0}] $load2_width] \
        [list $rb_x $vcb_width] [list $rc_x $ce2_width]] {
    lassign $entry x width
    wire metal1 [expr {$x + 0.02}] [expr {$resistor_top + 0.13}] [expr {$x + $width - 0.02}] [expr {$rail_bottom + 0.9}]
    if {$width < 1.0} {
        wire metal1 [expr {$x - 0.1}] [expr {$resistor_top + 0.13}] [expr {$x + 0.6}] [expr {$rail_bottom + 0.9}]
        stack vcca[incr vcca_stacks] metal1 metal3 [expr {$x - 0.1}] [expr {$rail_bottom + 0.2}]
    }
    for {set s [expr {$x + 0.02}]} {$s + 0.7 <= $x + $width} {set s [expr {$s + 1.2}]} {
        stack vcca[incr vcca_stacks] metal1 metal3 $s [expr {$rail_bottom + 0.2}]
    }
}

# PORTS
pin vcca metal3 1.0 [expr {$rail_bottom + 0.3}] 4.0 [expr {$rail_top - 0.3}] 1
pin vss metal2 [expr {$vss_left + 0.2}] [expr {$vss_bottom + 0.2}] [expr {$vss_left + 2.0}] [expr {$vss_top - 0.2}] 2
pin inp metal3 0.6 [expr {[bottom_track 0] + 0.1}] 2.0 [expr {[bottom_track 0] + 0.6}] 3
pin inn metal3 0.6 [expr {[bottom_track 1] + 0.1}] 2.0 [expr {[bottom_track 1] + 0.6}] 4
pin outp metal4 [lindex $outputs 0] [expr {$cell_top - 0.8}] [expr {[lindex $outputs 0] + 0.7}] $cell_top 5
pin outn metal4 [lindex $outputs 1] [expr {$cell_top - 0.8}] [expr {[lindex $outputs 1] + 0.7}] $cell_top 6
pin vbn metal3 0.6 [expr {$vbn_y + 0.1}] 2.0 [expr {$vbn_y + 0.6}] 7
pin vbt metal3 0.6 [expr {$vbt_y + 0.1}] 2.0 [expr {$vbt_y + 0.6}] 8
pin t2en metal4 $spine_x [expr {$t2en_low - 2.0}] [expr {$spine_x + 0.7}] [expr {$t2en_low - 1.0}] 9
pin t2enb metal4 $t2enb_x [expr {$t2enb_low - 2.0}] [expr {$t2enb_x + 0.7}] [expr {$t2enb_low - 1.0}] 10
pin t2done metal3 [expr {$block_right - 1.2}] [expr {$done_y + 0.1}] [expr {$block_right - 0.2}] [expr {$done_y + 0.6}] 11
track $vbn_y 0.5 [expr {$mb_x - 0.3}]
track $vbt_y 0.5 [expr {$m6_x + 4.0}]

gds write build/gds/limiter.gds
quit -noprompt
