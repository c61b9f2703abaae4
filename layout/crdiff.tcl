drc off
source layout/common.tcl

# SIZES (um)
set c1_side 28        ;# C1 1.18 pF, in to out
set c2_side 60        ;# C2 5.4 pF, vb return
set r1_width 4.44     ;# R1 45 ohm
set r1_length 0.5
set gap 2.0           ;# C1 to C2 bottom plates

kit_devices build/gds/crdiff_devices.gds [list \
    crdiff_c1=cmim:w=${c1_side}u,l=${c1_side}u \
    crdiff_c2=cmim:w=${c2_side}u,l=${c2_side}u \
    crdiff_r1=rppd:w=${r1_width}u,l=${r1_length}u,b=0 \
    crdiff_tap=ptap1:w=1u,l=1u]
load crdiff -force

# PLACEMENT
# R1 sits under the gap so that its ends reach the C1 bottom plate and the C2 top plate directly.
set c2_x [expr {$c1_side + $gap}]
set r1_x [expr {$c1_side - $r1_width + 2.0}]
set r1_y -3.0
set tap_x [expr {$c2_x + 8.0}]
set tap_y -3.0
place xc1 crdiff_c1 0 0
place xc2 crdiff_c2 $c2_x 0
place xr1 crdiff_r1 $r1_x $r1_y
place xtap crdiff_tap $tap_x $tap_y

# OUT: R1 PLUS to the C1 bottom plate
set x1 [expr {$r1_x + 0.02}]
set x2 [expr {$r1_x + 2.0}]
wire metal1 $x1 [expr {$r1_y + 0.63}] $x2 [expr {$r1_y + 1.6}]
stack vout metal1 metal5 [expr {$r1_x + 0.4}] [expr {$r1_y + 0.9}]
wire metal5 $x1 [expr {$r1_y + 0.9}] $x2 0

# VB: R1 MINUS down to a stack, then TopMetal1 up into the C2 top plate
# The TopMetal1 lead keeps 1.64 um from the C1 top plate (TM1.b).
set vb_x [expr {$c1_side + 1.6}]
set r1_right [expr {$r1_x + $r1_width - 0.02}]
wire metal1 $vb_x [expr {$r1_y - 1.1}] $r1_right [expr {$r1_y - 0.13}]
stack vvb metal1 metal6 $vb_x [expr {$r1_y - 3.0}]
wire metal6 $vb_x [expr {$r1_y - 3.0}] [expr {$vb_x + 3.0}] 2.0

# VSS: substrate tie to the C2 bottom plate
stack vss metal1 metal5 [expr {$tap_x + 0.15}] [expr {$tap_y + 0.15}]
wire metal5 [expr {$tap_x - 0.5}] [expr {$tap_y + 0.15}] [expr {$tap_x + 1.5}] 0

# PORTS
set c1_mid [expr {$c1_side / 2.0}]
pin in metal6 [expr {$c1_mid - 2}] [expr {$c1_mid - 2}] [expr {$c1_mid + 2}] [expr {$c1_mid + 2}] 1
pin out metal5 $x1 [expr {$r1_y + 0.9}] $x2 -0.6 2
pin vb metal6 $vb_x [expr {$r1_y - 3.0}] [expr {$vb_x + 3.0}] [expr {$r1_y - 0.9}] 3
pin vss metal1 [expr {$tap_x + 0.2}] [expr {$tap_y + 0.2}] [expr {$tap_x + 0.8}] [expr {$tap_y + 0.8}] 4

gds write build/gds/crdiff.gds
quit -noprompt
