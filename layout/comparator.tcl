# Comparator cell: rows of devices with packed metal3 tracks between them and metal4 trunks between channels

# sizes from the comparator schematic
set WP 8;   set LP 2
set WIN 14; set LIN 1
set W3 4;   set L3 0.5

set group_gap 3.0
set track_pitch 0.7
set channel_margin 0.6
set channel_min 3.0
set trunk_pitch 0.8

# Rows from the bottom up, each a list of well groups that are abutted inside. A device is
# {name type W L nf drain gate source body}, with W the total width as in the schematic.
# The matched pairs are drawn finger by finger so that they can interleave.
set rows {}
set row {}
proc group {devices} { lappend ::row [uplevel #0 [list subst $devices]] }
proc end_row {} { lappend ::rows $::row; set ::row {} }

# mirror pair
group {
    {DP1 p5 4 2 1 vctl vctl vctl vctl}
    {MP1a p5 4 2 1 nref ib vctl vctl}
    {MP2a p5 4 2 1 nout ib vctl vctl}
    {MP2b p5 4 2 1 nout ib vctl vctl}
    {MP1b p5 4 2 1 nref ib vctl vctl}
    {DP2 p5 4 2 1 vctl vctl vctl vctl}
}
# replica load, bias diodes, range switch
group {
    {MP2R p5 $WP $LP 1 nr ib vctl vctl}
    {MPD p5 2 $LP 1 nr ib vctl vctl}
    {MP0 p5 $WP $LP 1 ib ib vctl vctl}
    {MP0L p5 $WP $LP 1 ib ib vlight vctl}
    {MPR p5 16 0.5 2 vlight fullh vctl vctl}
    {MPL1 p5 1 1 1 fullhb fullh vctl vctl}
    {MPL2 p5 1 1 1 fullh fullhb vctl vctl}
}
end_row

# input pair and gain stage
group {
    {DN1 n5 7 1 1 gnd gnd gnd gnd}
    {M1a n5 7 1 1 nref nref gnd gnd}
    {M2a n5 7 1 1 nout nref drain gnd}
    {M2b n5 7 1 1 nout nref drain gnd}
    {M1b n5 7 1 1 nref nref gnd gnd}
    {DN2 n5 7 1 1 gnd gnd gnd gnd}
    {M3 n5 $W3 $L3 1 n2 nout gnd gnd}
}
# output clamp
group {
    {MCH p5 1 0.5 1 nch nch nout nout}
}
# replica, clamps, level shifter pull-downs
group {
    {MCH2 n5 1 0.5 1 nch nch gnd gnd}
    {M2R n5 $WIN $LIN 2 nr nref gnd gnd}
    {MDN n5 12 $LIN 2 nsw nref gnd gnd}
    {MSW n5 8 0.5 1 nr go nsw gnd}
    {M3R n5 $W3 $L3 1 n2r nr gnd gnd}
    {MCH2R n5 1 0.5 1 nchr nchr gnd gnd}
    {MNL1 n5 4 0.5 1 fullhb full gnd gnd}
    {MNL2 n5 4 0.5 1 fullh fullb gnd gnd}
}
# replica clamp
group {
    {MCHR p5 1 0.5 1 nchr nchr nr nr}
}
end_row

# range input inverter
group {
    {MPF p18 1 0.15 1 fullb full vdd18 vdd18}
}
group {
    {MNF n18 0.5 0.15 1 fullb full gnd gnd}
}
# thick-gate inverters
group {
    {MPI p5 2 0.5 1 xa n2 vdd18 vdd18}
    {MPIR p5 2 0.5 1 xr n2r vdd18 vdd18}
}
group {
    {MNI n5 1 0.5 1 xa n2 gnd gnd}
    {MNIR n5 1 0.5 1 xr n2r gnd gnd}
}
# gain stage loads
group {
    {MP3 p5 $WP $LP 2 n2 ib vctl vctl}
    {MP3R p5 $WP $LP 2 n2r ib vctl vctl}
}
end_row

# below and replica buffers
group {
    {MPB p18 2 0.15 1 below xa vdd18 vdd18}
    {MPBR p18 2 0.15 1 br xr vdd18 vdd18}
}
group {
    {MNB n18 1 0.15 1 below xa gnd gnd}
    {MNBR n18 1 0.15 1 br xr gnd gnd}
}
end_row

# above and first strobe delay
group {
    {MPA p18 2 0.15 1 above below vdd18 vdd18}
    {MPD1 p18 0.42 1 1 sd1 br vdd18 vdd18}
}
group {
    {MNA n18 1 0.15 1 above below gnd gnd}
    {MND1 n18 0.42 1 1 sd1 br gnd gnd}
}
end_row

# second strobe delay and gate
group {
    {MPD2 p18 0.42 0.5 1 sd2 sd1 vdd18 vdd18}
}
group {
    {MND2 n18 0.42 0.5 1 sd2 sd1 gnd gnd}
}
group {
    {XSTB and2 sd2 go strobe vdd18 gnd}
}
end_row

# Devices normally reach the channel above with their drains and the one below with their gates.
# Flipped ones do the opposite, so that every node of the signal path stays in one channel.
set flipped_rows {1}
set turned {M3 M3R MP3 MP3R MPF MNF}

# the 1.8 V stages start above the level shifter
set row_start {3 MPI 4 MPI 5 MPI}

set ports {drain vctl vdd18 gnd ib full go below above strobe}

# helpers, all in microns
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 on a metal1 strip. The extra metal1 gives the via its 0.085 um end enclosure along the strip.
proc via1 {x y along} {
    if {$along eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    square via1 $x $y 0.26
}

# Every row is drawn at a draft height first and moved once the channel heights are known, so shapes
# inside a row are kept with row-relative y and painted afterwards. Draft rows lie far apart because
# Magic drops a second copy of a cell placed exactly on the first.
proc later {row args} {
    global deferred device
    lappend deferred [list $row $device {*}$args]
}

proc terminal {row direction net x y} {
    global terminals device
    lappend terminals [list $row $device $direction $net $x $y]
}

proc selected_bbox {} {
    global scale
    lmap value [box values] { expr {$value / $scale} }
}

proc placed {name} {
    global instances draft_y
    select cell $name
    lassign [selected_bbox] x1 y1 x2 y2
    set y1 [expr {$y1 - $draft_y}]
    set y2 [expr {$y2 - $draft_y}]
    dict set instances $name [list $x1 $y1]
    return [list $x1 $y1 $x2 $y2]
}

# One MOS from the kit generator, guard ring tapped on its left side. The gate contact is at the bottom,
# or at the top in a flipped row. Strip and ring offsets follow the generator's drawing for one gate contact.
proc mos {row device x} {
    global flipped_rows turned draft_y top_aligned
    lassign $device name type width length fingers drain gate source body
    set flip [expr {($row in $flipped_rows) != ($name in $turned)}]
    set top_aligned($name) [expr {!$flip}]
    set ::device $name
    set model [dict get {n5 nfet_g5v0d10v5 p5 pfet_g5v0d10v5 n18 nfet_01v8 p18 pfet_01v8} $type]
    set finger_width [expr {$width / double($fingers)}]

    # Strips of 1 um or more carry metal1 only over their last 0.6 um, at the via end. Full-length
    # metal1 strips were a large part of the signal nodes' capacitance.
    set cover 100
    if {$finger_width >= 1} {
        set cover [expr {int(ceil(60.0 / $finger_width))}]
        set cover [expr {$flip ? "+" : "-"}]$cover
    }
    box [um $x] [um $draft_y] [um $x] [um $draft_y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $finger_width l $length nf $fingers \
        topc $flip botc [expr {!$flip}] guard 1 viagl 100 full_metal 1 viasrc $cover viadrn $cover
    select cell $name
    move to [um $x] [um $draft_y]
    lassign [placed $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]

    if {[string index $type 0] eq "p"} { set shift 0.18; set gate_drop 0.32 } else { set shift 0.155; set gate_drop 0.275 }
    if {[string match *18 $type]} { set ring_offset 0.57 } else { set ring_offset 0.67 }
    set pitch [expr {$length + 0.29}]
    set via_y [expr {$cy + $finger_width / 2.0 + $shift - 0.16}]
    set gate_y [expr {$cy - $finger_width / 2.0 + $shift - $gate_drop}]
    set outward up
    set inward down
    if {$flip} {
        set via_y [expr {2 * $cy - $via_y}]
        set gate_y [expr {2 * $cy - $gate_y}]
        lassign {down up} outward inward
    }
    set first [expr {$cx - $fingers * $pitch / 2.0}]

    for {set i 0} {$i <= $fingers} {incr i} {
        set sx [expr {$first + $i * $pitch}]
        later $row via1 $sx $via_y v
        terminal $row $outward [expr {$i % 2 ? $drain : $source}] $sx $via_y
    }
    set rx [expr {$first - $ring_offset}]
    later $row via1 $rx $via_y v
    terminal $row $outward $body $rx $via_y

    for {set i 0} {$i < $fingers} {incr i} {
        later $row via1 [expr {$first + ($i + 0.5) * $pitch}] $gate_y h
    }
    if {$fingers > 1} {
        later $row metal2 [expr {$first + 0.5 * $pitch - 0.16}] [expr {$gate_y - 0.13}] \
            [expr {$first + ($fingers - 0.5) * $pitch + 0.16}] [expr {$gate_y + 0.13}]
    }
    terminal $row $inward $gate $cx $gate_y
    return [list $x2 $y2]
}

# Kit AND gate with a well tap on its left. Pins are on local interconnect, so each gets a contact stack.
proc and2 {row device x} {
    global draft_y top_aligned
    lassign $device name type a b out vpwr vgnd
    set top_aligned($name) 0
    set ::device $name
    box [um $x] [um $draft_y] [um $x] [um $draft_y]
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent [um $x] [um $draft_y]
    identify ${name}_tap
    placed ${name}_tap
    set gate_x [expr {$x + 0.46}]
    box [um $gate_x] [um $draft_y] [um $gate_x] [um $draft_y]
    getcell sky130_fd_sc_hd__and2_1 child 0 0 parent [um $gate_x] [um $draft_y]
    identify $name
    lassign [placed $name] x1 y1 x2 y2

    set tap_x [expr {$x + 0.23}]
    later $row via1 $tap_x 2.72 h
    terminal $row up $vpwr $tap_x 2.72
    later $row via1 $tap_x 0 h
    terminal $row down $vgnd $tap_x 0
    foreach {offset net} [list 0.23 $a 1.15 $b 2.07 $out] {
        set px [expr {$gate_x + $offset}]
        later $row mcon $px 1.19
        later $row via1 $px 1.19 v
        terminal $row up $net $px 1.19
    }
    return [list $x2 $y2]
}

load comparator -silent
box 0 0 1um 1um
set scale [lindex [box values] 2].0
set terminals {}
set deferred {}
set instances [dict create]
set nrows [llength $rows]

# devices, each row at its draft height
for {set k 0} {$k < $nrows} {incr k} {
    set x 0
    if {[dict exists $row_start $k]} {
        set x [lindex [dict get $instances [dict get $row_start $k]] 0]
    }
    set draft_y [expr {($k + 1) * 500.0}]
    set height($k) 0
    foreach group [lindex $rows $k] {
        foreach device $group {
            set name [lindex $device 0]
            set kind [expr {[lindex $device 1] eq "and2" ? "and2" : "mos"}]
            lassign [$kind $k $device $x] x top($name)
            set height($k) [expr {max($height($k), $top($name))}]
        }
        set x [expr {$x + $group_gap}]
    }
    foreach group [lindex $rows $k] {
        foreach device $group {
            set name [lindex $device 0]
            set lift($name) [expr {$top_aligned($name) ? $height($k) - $top($name) : 0}]
        }
    }
}

# Terminals by channel and half: channel k lies under row k, the row below reaches its lower half
# and row k reaches the upper half.
foreach item $terminals {
    lassign $item row device direction net x y
    set key [expr {$direction eq "up" ? [list [expr {$row + 1}] lo] : [list $row hi]}]
    dict lappend reach($net) $key $x
}

proc span {xs} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    return [list $x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.8)}]]
}

# A net's track reaches its terminals at xs and its trunk, if it has one
proc track_span {net xs} {
    global trunk_x
    if {[dict exists $trunk_x $net]} { lappend xs [dict get $trunk_x $net] }
    return [list {*}[span $xs] $net]
}

# A trunk joins the tracks of one net. It goes near the mean of the terminals, clear of the
# trunks that share any of its channels.
proc place_trunk {net} {
    global reach trunks trunk_x trunk_pitch
    set keys [dict keys $reach($net)]
    set xs [concat {*}[dict values $reach($net)]]
    set want [expr {round(([tcl::mathop::+ {*}$xs] / [llength $xs]) / 0.05) * 0.05}]
    set channels [lmap key $keys { lindex $key 0 }]
    set low [tcl::mathfunc::min {*}$channels]
    set high [tcl::mathfunc::max {*}$channels]
    for {set step 0} {1} {incr step} {
        set x [expr {$want + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.05}]
        set clear 1
        foreach other $trunks {
            lassign $other other_x other_low other_high
            if {$other_low <= $high && $low <= $other_high && abs($other_x - $x) < $trunk_pitch} { set clear 0; break }
        }
        if {$clear} break
    }
    lappend trunks [list $x $low $high $net]
    dict set trunk_x $net $x
}

# A net reached from both sides of a channel can take one track between the halves. Middle tracks
# share a line where their spans are apart. On separate lines, a strap from below that climbs to the
# upper line must not meet a strap from above that drops to the lower one.
proc clash {below above} {
    foreach x $below { foreach y $above { if {abs($x - $y) < 0.45} { return 1 } } }
    return 0
}

# The slow signal nodes keep an empty line on either side of their tracks, to cut their coupling to other nets.
set quiet_nets {nout n2 xa}

proc share_middle {channel} {
    global reach mid_slot quiet_nets
    set spans {}
    foreach net [array names reach] {
        if {![dict exists $reach($net) [list $channel lo]] || ![dict exists $reach($net) [list $channel hi]]} continue
        lappend spans [track_span $net [concat [dict get $reach($net) [list $channel lo]] [dict get $reach($net) [list $channel hi]]]]
    }
    set taken {}
    set first {}
    set rest {}
    foreach item [lsort -real -index 0 $spans] {
        if {[lindex $item 2] in $quiet_nets} { lappend first $item } else { lappend rest $item }
    }
    foreach item [concat $first $rest] {
        lassign $item x1 x2 net
        set quiet [expr {$net in $quiet_nets}]
        set lower [dict get $reach($net) [list $channel lo]]
        set upper [dict get $reach($net) [list $channel hi]]
        for {set slot $quiet} {$slot < 8} {incr slot} {
            set fits 1
            foreach other $taken {
                lassign $other other_slot other_x1 other_x2 other_lower other_upper other_quiet
                if {$other_x1 > $x2 + 0.4 || $x1 > $other_x2 + 0.4} continue
                if {$other_slot == $slot
                    || (($quiet || $other_quiet) && abs($other_slot - $slot) < 2)
                    || ($other_slot < $slot && [clash $lower $other_upper])
                    || ($other_slot > $slot && [clash $other_lower $upper])} { set fits 0; break }
            }
            if {$fits} break
        }
        if {!$fits} continue
        lappend taken [list $slot $x1 $x2 $lower $upper $quiet]
        set mid_slot($channel,$net) $slot
        dict set reach($net) [list $channel mid] [concat $lower $upper]
        dict unset reach($net) [list $channel lo]
        dict unset reach($net) [list $channel hi]
    }
}

proc channels_of {net} {
    global reach
    lsort -unique [lmap key [dict keys $reach($net)] { lindex $key 0 }]
}

set trunks {}
set trunk_x [dict create]
foreach net [lsort [array names reach]] {
    if {[llength [channels_of $net]] > 1 || $net in $ports} { place_trunk $net }
}
for {set c 0} {$c <= $nrows} {incr c} { share_middle $c }
foreach net [lsort [array names reach]] {
    if {[dict size $reach($net)] > 1 && ![dict exists $trunk_x $net]} { place_trunk $net }
}

# Tracks are packed left edge first into the slots of each half-channel.
for {set c 0} {$c <= $nrows} {incr c} {
    foreach half {lo mid hi} {
        set spans {}
        foreach net [array names reach] {
            if {![dict exists $reach($net) [list $c $half]]} continue
            lappend spans [track_span $net [dict get $reach($net) [list $c $half]]]
        }
        set ends {}
        foreach item [lsort -real -index 0 $spans] {
            lassign $item x1 x2 net
            if {$half eq "mid"} {
                set slot $mid_slot($c,$net)
            } else {
                set slot 0
                while {$slot < [llength $ends] && [lindex $ends $slot] + 0.4 > $x1} { incr slot }
            }
            while {$slot >= [llength $ends]} { lappend ends -1e9 }
            lset ends $slot $x2
            set track($c,$half,$net) [list $slot $x1 $x2]
        }
        set slots($c,$half) [llength $ends]
        foreach net $quiet_nets {
            if {[info exists track($c,$half,$net)]} {
                set slots($c,$half) [expr {max($slots($c,$half), [lindex $track($c,$half,$net) 0] + 2)}]
            }
        }
    }
}

# Row bases and track heights. A device sits against the channel that its drains reach.
set start 0
for {set c 0} {$c <= $nrows} {incr c} {
    set y [expr {$start + $channel_margin}]
    foreach half {lo mid hi} {
        set first($half) $y
        set y [expr {$y + $slots($c,$half) * $track_pitch}]
    }
    foreach name [array names track $c,*] {
        lassign [split $name ,] channel half net
        set track_y($name) [expr {$first($half) + [lindex $track($name) 0] * $track_pitch}]
    }
    if {$c < $nrows} {
        set base($c) [expr {max($y - $track_pitch + $channel_margin, $start + $channel_min)}]
        set start [expr {$base($c) + $height($c)}]
    }
}

# rows to their bases
for {set k 0} {$k < $nrows} {incr k} {
    foreach group [lindex $rows $k] {
        foreach device $group {
            set name [lindex $device 0]
            set cells [expr {[lindex $device 1] eq "and2" ? [list ${name}_tap $name] : [list $name]}]
            foreach cell $cells {
                lassign [dict get $instances $cell] x1 y1
                select cell $cell
                move to [um $x1] [um [expr {$y1 + $base($k) + $lift($name)}]]
            }
        }
    }
}
foreach item $deferred {
    set args [lassign $item row device kind]
    set dy [expr {$base($row) + $lift($device)}]
    switch $kind {
        via1 { lassign $args x y along; via1 $x [expr {$y + $dy}] $along }
        mcon { lassign $args x y; square mcon $x [expr {$y + $dy}] 0.17 }
        metal2 { lassign $args x1 y1 x2 y2; rect metal2 $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}] }
    }
}

# Substrate ring around the 1.8 V group. It runs through the channels and the gaps between well groups,
# where only metal2 and above is drawn, so every crossing wire passes over it.
proc ring_strip {x1 y1 x2 y2} {
    foreach {layer half} {psubdiff 0.3 psc 0.085 locali 0.165 mcon 0.085 metal1 0.145} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

proc bbox_of {names} {
    set boxes [lmap name $names { select cell $name; selected_bbox }]
    list [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 0 }]] [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 1 }]] \
        [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 2 }]] [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 3 }]]
}

lassign [bbox_of {MPF MNF MPI MPIR MNI MNIR}] low_x1 low_y1 low_x2 low_y2
lassign [bbox_of {MPB MPBR MNB MNBR MPA MPD1 MNA MND1 MPD2 MND2 XSTB_tap XSTB}] high_x1 high_y1 high_x2 high_y2
lassign [bbox_of {MP3}] neighbour_x1
set ring_left [expr {min($low_x1, $high_x1) - 1.3}]
# Horizontal ring edges lie under a gnd track where there is one, so that no signal track runs along them.
set ring_bottom [expr {($base(1) + $height(1) + $base(2)) / 2.0}]
if {[info exists track_y(2,lo,gnd)]} { set ring_bottom $track_y(2,lo,gnd) }
set ring_step_x [expr {($low_x2 + $neighbour_x1) / 2.0}]
set ring_step_y [expr {($low_y2 + $high_y1) / 2.0}]
set ring_right [expr {max($high_x2 + 1.3, $ring_step_x)}]
set ring_top [expr {$high_y2 + 1.3}]
foreach half {lo mid hi} {
    if {[info exists track_y($nrows,$half,gnd)]} { set ring_top [expr {max($ring_top, $track_y($nrows,$half,gnd))}] }
}
ring_strip $ring_left $ring_bottom $ring_step_x $ring_bottom
ring_strip $ring_step_x $ring_bottom $ring_step_x $ring_step_y
ring_strip $ring_step_x $ring_step_y $ring_right $ring_step_y
ring_strip $ring_right $ring_step_y $ring_right $ring_top
ring_strip $ring_left $ring_top $ring_right $ring_top
ring_strip $ring_left $ring_bottom $ring_left $ring_top

# The ring meets the gnd tracks of the channels that it crosses, on a strap clear of the others there.
proc ring_tie {channel ring_y} {
    global terminals track track_y
    set straps {}
    foreach item $terminals {
        lassign $item row device direction net x
        if {($direction eq "up" && $row + 1 == $channel) || ($direction eq "down" && $row == $channel)} { lappend straps $x }
    }
    foreach half {lo mid hi} {
        if {![info exists track($channel,$half,gnd)]} continue
        lassign $track($channel,$half,gnd) slot x1 x2
        set ty $track_y($channel,$half,gnd)
        for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.4} {set x [expr {$x + 0.05}]} {
            set clear 1
            foreach other $straps { if {abs($other - $x) < 0.7} { set clear 0; break } }
            if {!$clear} continue
            via1 $x $ring_y h
            rect metal2 [expr {$x - 0.14}] [expr {min($ring_y, $ty) - 0.2}] [expr {$x + 0.14}] [expr {max($ring_y, $ty) + 0.2}]
            square via2 $x $ty 0.28
            return
        }
    }
    error "no room to tie the ring in channel $channel"
}
ring_tie 2 $ring_bottom
ring_tie $nrows $ring_top

# Straps run 0.2 um past both their vias, which gives the vias their end enclosure.
foreach item $terminals {
    lassign $item row device direction net x y
    set y [expr {$y + $base($row) + $lift($device)}]
    set channel [expr {$direction eq "up" ? $row + 1 : $row}]
    set half [expr {[info exists track_y($channel,mid,$net)] ? "mid" : ($direction eq "up" ? "lo" : "hi")}]
    set ty $track_y($channel,$half,$net)
    rect metal2 [expr {$x - 0.14}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.14}] [expr {max($y, $ty) + 0.2}]
    square via2 $x $ty 0.28
}

# tracks
foreach name [array names track] {
    lassign [split $name ,] channel half net
    lassign $track($name) slot x1 x2
    set ty $track_y($name)
    rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
    if {[dict exists $trunk_x $net]} { square via3 [dict get $trunk_x $net] $ty 0.32 }
}

# trunks and port labels
dict for {net x} $trunk_x {
    set ys [lmap name [array names track_y *,$net] { set track_y($name) }]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $y1 + 1.0)}]
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    if {$net in $ports} {
        label $net c metal4
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
puts "comparator bbox [selected_bbox]"
gds write comparator
quit -noprompt
