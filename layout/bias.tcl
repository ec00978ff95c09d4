# Bias cell: beta multiplier, mirror outputs and start-up, all on vctl

drc off
load bias
units internal
snap internal

# Device sizes (um)
set WN 20
set LN 4
set WO 40
set WP 8
set LP 4

# Channel tracks between the rows (metal3)
# Lower-row straps rise to their track and upper-row straps drop to theirs, so straps of different nets can only
# collide where a lower-row net's track lies above an upper-row net's track. Keep su above gnd, because the
# pull-up's drain strap lands right over the pull-down's source strap.
set track_y [dict create ib2 1.5 ib1 2.5 ns 3.5 gnd 4.5 su 5.5 nb 6.5 pb 7.5 vctl 8.5]
set ports {vctl gnd ib1 ib2}
set pmos_row_y 10.0
set track_span [dict create]

proc um {value} {
    return [expr {round($value * 200) / 200.0}]um
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc bbox_um {name} {
    select cell $name
    set bbox {}
    foreach value [box values] {lappend bbox [magic::i2u $value]}
    select clear
    return $bbox
}

proc place {name device x y params} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    move to [um $x] [um $y]
    return [bbox_um $name]
}

# Via1 on a device terminal, then a metal2 strap to the net's track
proc connect {net x y} {
    global track_y track_span
    set ty [dict get $track_y $net]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.16}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.16}]
    rect via2 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    if {[dict exists $track_span $net]} {
        lassign [dict get $track_span $net] low high
        dict set track_span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_span $net [list $x $x]
    }
}

# The lower row hangs from y = 0
proc hang {name device x params} {
    lassign [place $name $device $x 0 $params] x0 y0 x1 y1
    select cell $name
    move s [um [expr {$y1 - $y0}]]
    return [bbox_um $name]
}

proc nmos {name x params} {
    return [hang $name nfet_g5v0d10v5 $x [concat {nf 1} $params {botc 0 viagl 100}]]
}

# Terminal offsets follow the kit generator's drawing with botc 0 and viagl 100.
proc nmos_source {bbox} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x0 + 0.995}] [expr {$y1 - 1.6}]]
}

proc nmos_drain {bbox} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x1 - 0.995}] [expr {$y1 - 1.6}]]
}

proc nmos_gate {bbox} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {$y1 - 1.02}]]
}

# Left strip joined to the ring
proc nmos_tie {bbox} {
    lassign $bbox x0 y0 x1 y1
    set middle [expr {($y0 + 0.98 + $y1 - 1.29) / 2}]
    rect metal1 [expr {$x0 + 0.21}] [expr {$middle - 0.25}] [expr {$x0 + 1.11}] [expr {$middle + 0.25}]
}

proc nmos_dummy {name x width} {
    global LN
    set bbox [nmos $name $x [list w $width l $LN]]
    lassign $bbox x0 y0 x1 y1
    nmos_tie $bbox
    rect metal1 [expr {$x0 + 0.88}] [expr {$y1 - 1.76}] [expr {$x1 - 0.88}] [expr {$y1 - 0.905}]
    connect gnd {*}[nmos_source $bbox]
    return $bbox
}

# The upper row stands on pmos_row_y with its gate contacts below
proc pmos {name x params} {
    global pmos_row_y
    return [place $name pfet_g5v0d10v5 $x $pmos_row_y [concat {nf 1} $params {topc 0 viagl 100}]]
}

proc pmos_source {bbox} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x0 + 1.145}] [expr {$y0 + 1.74}]]
}

proc pmos_drain {bbox} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x1 - 1.145}] [expr {$y0 + 1.74}]]
}

proc pmos_gate {bbox} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {$y0 + 1.17}]]
}

proc pmos_tie {bbox} {
    lassign $bbox x0 y0 x1 y1
    set middle [expr {($y0 + 1.49 + $y1 - 1.13) / 2}]
    set half [expr {min(0.25, ($y1 - 1.13 - $y0 - 1.49) / 2)}]
    rect metal1 [expr {$x0 + 0.36}] [expr {$middle - $half}] [expr {$x0 + 1.26}] [expr {$middle + $half}]
}

proc pmos_dummy {name x} {
    global WP LP
    set bbox [pmos $name $x [list w $WP l $LP]]
    lassign $bbox x0 y0 x1 y1
    pmos_tie $bbox
    rect metal1 [expr {$x0 + 1.03}] [expr {$y0 + 1.055}] [expr {$x1 - 1.03}] [expr {$y0 + 1.9}]
    connect vctl {*}[pmos_source $bbox]
    return $bbox
}

# One device after the last, tied to its rail, with its terminals strapped to their tracks
proc device {kind name params source gate drain} {
    global bbox gap
    set bbox [$kind $name [expr {[lindex $bbox 2] + $gap}] $params]
    ${kind}_tie $bbox
    connect $source {*}[${kind}_source $bbox]
    connect $gate {*}[${kind}_gate $bbox]
    connect $drain {*}[${kind}_drain $bbox]
}

# Output mirror group
set gap 1.0
set bbox [nmos_dummy dn1 0 $WO]
device nmos mn3 [list w $WO l $LN] gnd nb ib1
device nmos mn1 [list w $WN l $LN] gnd nb nb
device nmos mn4 [list w $WO l $LN] gnd nb ib2
set bbox [nmos_dummy dn2 [expr {[lindex $bbox 2] + $gap}] $WO]

# Degenerated device, four fingers
# The generator repeats source and drain strips at the gate length plus 0.29 um.
set pitch [expr {$LN + 0.29}]
set bbox [nmos mn2 [expr {[lindex $bbox 2] + $gap}] [list w $WN l $LN nf 4]]
lassign $bbox x0 y0 x1 y1
rect metal1 [expr {$x0 + 1.16}] [expr {$y1 - 1.135}] [expr {$x1 - 1.16}] [expr {$y1 - 0.905}]
for {set strip 0} {$strip <= 4} {incr strip} {
    connect [expr {$strip % 2 ? "pb" : "ns"}] [expr {$x0 + 0.995 + $strip * $pitch}] [expr {$y1 - 1.6}]
}
connect nb [expr {$x0 + 0.995 + $pitch / 2}] [expr {$y1 - 1.02}]
connect gnd [expr {$x0 + 0.325}] [expr {$y1 - 1.6}]

# Start-up pull-down pair
device nmos ms2 [list w $WN l $LN] gnd nb su
device nmos ms3 {w 1 l 1} gnd su pb

# Resistor, bottom end on its ring
set x [expr {[lindex $bbox 2] + 2.0}]
lassign [hang r1 res_high_po_0p35 $x {l 12 viagl 100}] x0 y0 x1 y1
rect metal1 [expr {$x0 + 0.15}] [expr {$y0 + 1.66}] [expr {$x0 + 1.13}] [expr {$y0 + 2.16}]
connect ns [expr {$x0 + 1.005}] [expr {$y1 - 1.92}]
connect gnd [expr {$x0 + 0.265}] [expr {$y1 - 1.92}]
set cell_right $x1

# Mirror load pair
set gap 2.5
set bbox [pmos_dummy dp1 0]
device pmos mp1 [list w $WP l $LP] vctl pb nb
device pmos mp2 [list w $WP l $LP] vctl pb pb
set bbox [pmos_dummy dp2 [expr {[lindex $bbox 2] + $gap}]]

# Start-up pull-up
device pmos ms1 {w 0.5 l 20} vctl gnd su

# Tracks, ports across the whole cell
dict for {net y} $track_y {
    lassign [dict get $track_span $net] low high
    if {$net in $ports} {
        set low 0
        set high $cell_right
    }
    rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
}
set index 1
foreach net $ports {
    set y [dict get $track_y $net]
    box values [um 0] [um [expr {$y - 0.2}]] [um 0.4] [um [expr {$y + 0.2}]]
    label $net FreeSans 0.3um 0 0 0 c metal3
    port make $index
    incr index
}

select top cell
gds write bias
quit -noprompt
