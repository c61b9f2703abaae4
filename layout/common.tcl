file mkdir build/gds

# DEVICES
# Kit PCells come from KLayout as one GDS and are read read-only, so Magic
# writes their layers back untouched (rppd keeps its EXTBlock this way).
# The kit's PCell library writes and then deletes a fixed file name in the
# temporary folder as it loads, so builds running side by side would race on
# it; each build gets a temporary folder of its own next to its GDS.
proc kit_devices {gds specs} {
    file mkdir [file dirname $gds]
    set tmp [file normalize [file rootname $gds].tmp]
    file mkdir $tmp
    exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$tmp \
        klayout -zz -r layout/devices.py -rd out=$gds -rd devices=[join $specs " "]
    gds readonly true
    gds rescale false
    gds read $gds
}

# Places a device cell with its own origin at x y (um), under an instance name.
proc place {instance cell x y {orient 0}} {
    box 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $instance
}

# WIRES AND PINS
proc wire {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make $index
}

# A label that is no port, which names an inner net in the extracted netlist for probes.
proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# A via stack from bottom to top metal with its lower left corner at x y.
# The generator centres the lower metals inside the top metal's square, so both end
# metals are painted over the whole footprint to let a wire join it anywhere.
proc stack {instance bottom top x y {cuts 2}} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::via $instance metalbot $bottom metaltop $top nxcuts $cuts nycuts $cuts
    select cell $instance
    set footprint [box values]
    select clear
    box {*}[lmap value $footprint {format %gum $value}]
    paint $bottom
    paint $top
    return $footprint
}
