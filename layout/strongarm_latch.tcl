# strongarm_latch layout; arguments: netlist, folder of kit cells, GDS to write

source [file join [file dirname [info script]] draw.tcl]

begin strongarm_latch

set width 130.0
set axis [expr {$width / 2.0}]
set spacing 0.8
set pitch 0.6

# Channels of Metal2 tracks below (sources and drains) and above (gates) each row. A track named
# a|b carries a left of the axis and b right of it; a net's nearest track on a side takes its stubs,
# and further tracks of vss or vdd_logic are shields.
set channels [dict create]
set spans [dict create]

proc channel {name base step nets} {
    dict set ::channels $name [list $base $step $nets]
}

proc side {x} {
    return [expr {$x < $::axis ? 0 : 1}]
}

proc owner {entry side} {
    set parts [split $entry |]
    return [lindex $parts [expr {[llength $parts] > 1 ? $side : 0}]]
}

proc lines {name net side} {
    set found {}
    set index 0
    foreach entry [lindex [dict get $::channels $name] 2] {
        if {[owner $entry $side] eq $net} {
            lappend found $index
        }
        incr index
    }
    if {![llength $found]} {
        error "$net has no track in channel $name"
    }
    return $found
}

proc level {name index} {
    lassign [dict get $::channels $name] base step
    return [expr {$base + $index * $step}]
}

proc extend {name index x} {
    set key [list $name $index [side $x]]
    set low $x
    set high $x
    if {[dict exists $::spans $key]} {
        lassign [dict get $::spans $key] low high
    }
    dict set ::spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    return [level $name $index]
}

proc reach {name net x} {
    return [extend $name [lindex [lines $name $net [side $x]] 0] $x]
}

proc track {name net} {
    return [level $name [lindex [lines $name $net 0] 0]]
}

proc via_box {layer x y} {
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
}

# Rows: bottom edge of the active, tallest device, and the two channels
set rows [dict create]
set drawn {}

proc active {l fingers} {
    return [expr {$fingers * ($l + 0.38) + 0.30}]
}

# Devices right of the axis take their drain on the left strip, so every row is its own mirror image
proc record {x row w l fingers source gate drain} {
    if {$x + [active $l $fingers] / 2.0 > $::axis} {
        lassign [list $source $drain] drain source
    }
    lappend ::drawn [list $x $row $w $l $fingers $source $gate $drain]
}

# One row item: a netlist device, {dummy CELL W L NET}, ntap or ptap
proc item_width {item} {
    switch [lindex $item 0] {
        dummy { return [active [lindex $item 3] 1] }
        ntap - ptap { return 1.0 }
        default {
            set fingers [expr {[dict exists [device $item params] ng] ? [param $item ng] : 1}]
            return [active [micron [param $item l]] $fingers]
        }
    }
}

proc lay {row x items} {
    set y [dict get $::rows $row y]
    foreach item $items {
        switch [lindex $item 0] {
            dummy {
                lassign $item - cell w l net
                extra $cell $x $y
                record $x $row $w $l 1 $net $net $net
            }
            ntap - ptap {
                extra [lindex $item 0]1_tile $x $y
                lappend ::ties [list [expr {$x + 0.5}] $row [expr {$item eq "ntap" ? "vdd_logic" : "vss"}]]
            }
            default {
                set fingers [expr {[dict exists [device $item params] ng] ? [param $item ng] : 1}]
                place $item $x $y
                record $x $row [expr {[micron [param $item w]] / $fingers}] [micron [param $item l]] $fingers \
                    [node $item 2] [node $item 1] [node $item 0]
            }
        }
        set x [expr {$x + [item_width $item] + $::spacing}]
    }
    return $x
}

proc span {items} {
    set total [expr {-$::spacing}]
    foreach item $items {
        set total [expr {$total + [item_width $item] + $::spacing}]
    }
    return $total
}

proc centred {row items} {
    return [lay $row [expr {$::axis - [span $items] / 2.0}] $items]
}

# Stubs: Metal1 from each strip down to its track, and from the gate contact up to its track
proc wire {entry} {
    lassign $entry x row w l fingers source gate drain
    set y [dict get $::rows $row y]
    set below [dict get $::rows $row sd]
    set above [dict get $::rows $row gate]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + 0.15 + $strip * ($l + 0.38)}]
        set net [expr {$strip % 2 ? $drain : $source}]
        set ty [reach $below $net $sx]
        rect m1 [expr {$sx - 0.13}] [expr {$ty - 0.15}] [expr {$sx + 0.13}] [expr {$y + 0.2}]
        via_box via1 $sx $ty
    }
    set middle [expr {$fingers / 2}]
    set gx [expr {$x + 0.34 + $l / 2.0 + $middle * ($l + 0.38)}]
    if {$fingers == 1} {
        rect poly [expr {$gx - $l / 2.0}] [expr {$y + $w}] [expr {$gx + $l / 2.0}] [expr {$y + $w + 0.6}]
    } else {
        # fingers joined by a bar clear of the diffusion
        rect poly [expr {$x + 0.34}] [expr {$y + $w + 0.18}] [expr {$x + [active $l $fingers] - 0.34}] [expr {$y + $w + 0.6}]
    }
    rect pc [expr {$gx - 0.15}] [expr {$y + $w + 0.3}] [expr {$gx + 0.15}] [expr {$y + $w + 0.6}]
    set ty [reach $above $gate $gx]
    rect m1 [expr {$gx - 0.13}] [expr {$y + $w + 0.3}] [expr {$gx + 0.13}] [expr {$ty + 0.15}]
    via_box via1 $gx $ty
}

# Risers: Metal3 joining every track of a net on the riser's side in the channels named,
# optionally on to more heights
set risers {}
proc riser {net x names {ends {}}} {
    set heights $ends
    foreach name $names {
        foreach index [lines $name $net [side $x]] {
            set ty [extend $name $index $x]
            via_box via2 $x $ty
            lappend heights $ty
        }
    }
    set low [expr {[tcl::mathfunc::min {*}$heights] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
    foreach other $::risers {
        lassign $other ox olow ohigh onet
        if {abs($ox - $x) < 0.6 && $olow < $high && $ohigh > $low} {
            error "riser of $net at $x runs into the riser of $onet"
        }
    }
    lappend ::risers [list $x $low $high $net]
    rect m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# Track to the cell edge, ending on a Metal3 pin
proc edge_pin {net name side} {
    set ty [track $name $net]
    set x [expr {$side eq "left" ? 0.6 : $::width - 0.6}]
    reach $name $net $x
    via_box via2 $x $ty
    pin $net m3 [expr {$x - 0.6}] [expr {$ty - 0.6}] [expr {$x + 0.6}] [expr {$ty + 0.6}]
}

# Floorplan, bottom up: filter capacitors, tie row, latch NMOS, PMOS pair, logic PMOS, logic NMOS

set cap [micron [param XCinp w]]
set cap_x 6.0
set cap_y 4.6
set tie_low [expr {$cap_y + $cap + 3.7}]
set tie_high [expr {$tie_low + 2.0}]

# Every track of a differential net is the mirror image of its twin's, and each pair of
# tracks lies between two shields, so both nets see the same load. Plain twin tracks (fp fn)
# join a net's halves. fp and fn keep an empty track (-) to each shield, because their
# capacitance sets the preamplifier's gain.
set nets [dict create]
dict set nets A1_sd {vss yn|yp vss yp|yn vss op|on vss dp|dn}
dict set nets A1_g {vss on|op vss - fp|fn - vss op|on vss}
dict set nets A2_sd {vss yp|yn vss yn|yp vss on|op vss - fp|fn - vss yp vss yn vss op vss on vss}
dict set nets A2_g {vss op|on vss - fn|fp - vss - fp - vss - fn - vss clkb}
dict set nets B_sd {vdd_logic tail vdd_logic - fp|fn - vdd_logic - fn|fp - vdd_logic op|on vdd_logic yp|yn vdd_logic idle dp|dn}
dict set nets B_g {vdd_logic inp_f|inn_f vdd_logic inn_f|inp_f vdd_logic inp_f vdd_logic inn_f vdd_logic op|on vdd_logic on|op vdd_logic clk}
dict set nets C_sd {vdd_logic clkb clkd tailb tail idlep_stack idlen_stack idle set_stack clr_stack qn q comp}
dict set nets C_g {clk clkb clkd tailb dp dn q qn}
dict set nets D_sd {vss clkb clkd tailb tail_stack idlep_foot idlen_foot idle qn q comp}
dict set nets D_g {clk clkb clkd dp dn q qn}

set top [expr {$tie_high + 0.15}]
foreach {row height} {A1 4.0 A2 4.0 B 10.0 C 4.0 D 2.0} {
    set count [llength [dict get $nets ${row}_sd]]
    set y [expr {$top + 0.6 + 0.9 + ($count - 1) * $pitch}]
    dict set rows $row [dict create y $y sd ${row}_sd gate ${row}_g]
    channel ${row}_sd [expr {$y - 0.9}] -$pitch [dict get $nets ${row}_sd]
    set base [expr {$y + $height + 1.2}]
    channel ${row}_g $base $pitch [dict get $nets ${row}_g]
    set top [expr {$base + ([llength [dict get $nets ${row}_g]] - 1) * $pitch}]
}
set height [expr {$top + 0.75 + 2.0}]
set ties {}

# Latch NMOS in two rows, inputs and cross-coupled pair each as a cross quad about the axis, the
# output inverters and the resets at the ends, so the latch nodes stay in mirrored rows
set input_dummy {dummy nmos_w4_l1_ng1 4.0 1.0 vss}
set latch_dummy {dummy nmos_w1_l0p5_ng1 1.0 0.5 vss}
centred A1 [list XMNdp $latch_dummy XMNlatp0 $input_dummy XMNfp0 XMNfn0 $input_dummy XMNlatn0 \
    $latch_dummy XMNdn]
centred A2 [list ptap XMNrstfp $latch_dummy XMNlatn1 $input_dummy XMNfn1 XMNfp1 $input_dummy XMNlatp1 \
    $latch_dummy XMNrstfn ptap]

# PMOS pair: A B B A B A A B between dummies, charge dummies beside it, latch PMOS mirrored outside;
# MPtail sits with the tail gate in row C, so row B is its own mirror image
set pair_dummy {dummy pmos_w10_l0p5_ng1 10.0 0.5 vdd_logic}
set row_b [list XMPpreyp XMPpreop XMPdp XMPlatp XMPdummyinp ntap $pair_dummy XMPinp0 XMPinn0 XMPinn1 XMPinp1 \
    XMPinn2 XMPinp2 XMPinp3 XMPinn3 $pair_dummy ntap XMPdummyinn XMPlatn XMPdn XMPpreon XMPpreyn]
set b_left [expr {$axis - [span $row_b] / 2.0}]
lay B [expr {$b_left - 1.0 - $spacing}] {ntap}
set b_right [lay B $b_left $row_b]
set b_right [lay B $b_right {ntap}]

# Logic: each gate's PMOS in row C over its NMOS in row D, centred on the axis so the risers from
# the latch land inside it; a gate's own output riser stands in the gap after it
set gates {
    idlep {XMPidlepa XMPidlepb XMPidlepc} {XMNidlepa XMNidlepb XMNidlepc}
    set {XMPseta XMPsetb} {XMNseta XMNsetb}
    clr {XMPclra XMPclrb} {XMNclra XMNclrb}
    clk {XMPclk} {XMNclk}
    out {XMPout} {XMNout}
    clkd {XMPclkd} {XMNclkd}
    tail {XMPtailba XMPtailbb XMPtail} {XMNtailba XMNtailbb}
    idlen {XMPidlena XMPidlenb XMPidlenc} {XMNidlena XMNidlenb XMNidlenc}
}
set total -1.4
foreach {gate upper lower} $gates {
    set total [expr {$total + max([span $upper], [span $lower]) + 1.4}]
}
set logic_left [expr {$axis - $total / 2.0}]
set cursor $logic_left
lay C [expr {$cursor - 1.0 - $spacing}] {ntap}
set after [dict create]
foreach {gate upper lower} $gates {
    set cursor [expr {max([lay C $cursor $upper], [lay D $cursor $lower]) + 0.6}]
    dict set after $gate [expr {$cursor - 0.7}]
}
set logic_right [lay C $cursor {ntap}]

foreach entry $drawn {
    wire $entry
}
foreach tie $ties {
    lassign $tie tx row net
    set y [dict get $rows $row y]
    set ty [reach [dict get $rows $row sd] $net $tx]
    rect m1 [expr {$tx - 0.13}] [expr {$ty - 0.15}] [expr {$tx + 0.13}] [expr {$y + 0.2}]
    via_box via1 $tx $ty
}

# One NWell over both PMOS rows
set well_low [expr {[dict get $rows B y] - 1.0}]
set well_high [expr {[dict get $rows C y] + 5.0}]
rect nwell [expr {min($b_left, $logic_left) - 3.0}] $well_low [expr {max($b_right, $logic_right) + 0.5}] $well_high

# Substrate ring, the tie row over the capacitors and the vss pin
tapline 0 0 $width 2.0
tapline 0 [expr {$height - 2.0}] $width $height
tapline 0 2.0 2.0 [expr {$height - 2.0}]
tapline [expr {$width - 2.0}] 2.0 $width [expr {$height - 2.0}]
tapline 10.0 $tie_low [expr {$width - 10.0}] $tie_high
stack 1 3 2.5 0.3 6.0 1.7
pin vss m3 0 0 6.0 2.0

# Input filters, mirrored about the axis: bottom plate down to the ring, top plate out over
# the plate's upper edge to a stack, the resistor above it and the pin beside
foreach side {-1 1} resistor {XRinp XRinn} capacitor {XCinp XCinn} port {inp inn} {
    set near [expr {$side < 0 ? $cap_x : $width - $cap_x - $cap}]
    place $capacitor $near $cap_y
    rect m5 [expr {$near + 1.0}] 0.3 [expr {$near + $cap - 1.0}] $cap_y
    stack 1 5 [expr {$near + 1.0}] 0.3 [expr {$near + $cap - 1.0}] 1.7

    set outer [expr {$side < 0 ? $near : $near + $cap}]
    set column [expr {$outer - $side * 1.5}]
    set stack_low [expr {$cap_y + $cap + 1.2}]
    set stack_high [expr {$stack_low + 1.0}]
    rect m6 [expr {$column - 1.0}] [expr {$cap_y + $cap - 1.5}] [expr {$column + 1.0}] [expr {$stack_high + 0.35}]
    stack 1 6 [expr {$column - 0.65}] $stack_low [expr {$column + 0.65}] $stack_high

    set rx [expr {$column - 0.5}]
    set ry [expr {$stack_high + 1.5}]
    place $resistor $rx $ry
    lassign [head_bottom $resistor $rx $ry] x1 y1 x2 y2
    rect m1 $x1 [expr {$stack_high - 0.2}] $x2 $y2
    lassign [head_top $resistor $rx $ry] x1 y1 x2 y2
    stack 1 3 $x1 $y1 $x2 $y2
    if {$side < 0} {
        pin $port m3 0 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
    } else {
        pin $port m3 $x1 [expr {$y1 - 0.15}] $width [expr {$y2 + 0.15}]
    }

    # filtered input up to the pair's gate track
    set riser_x [expr {$column - $side * 4.0}]
    set lead_low [expr {min($column, $riser_x) - 0.7}]
    set lead_high [expr {max($column, $riser_x) + 0.7}]
    rect m3 $lead_low $stack_low $lead_high $stack_high
    riser [node $capacitor 0] $riser_x {B_g} [expr {$stack_low + 0.15}]
}

# Risers, each net's left riser mirrored by its twin's right one
set twins {fp fn fn fp yn yp yp yn op on on op dp dn dn dp inp_f inn_f inn_f inp_f}
foreach {net offset names} {
    fp 3.0 {A1_g A2_sd A2_g B_sd}
    fn 4.5 {A2_g B_sd}
    yn 6.0 {A1_sd A2_sd}
    yp 7.5 {A1_sd A2_sd B_sd}
    op 9.0 {A1_sd A1_g A2_sd A2_g B_sd B_g}
    on 10.5 {A1_g A2_sd B_g}
    tail 12.0 {B_sd C_sd}
    idle 13.5 {B_sd C_sd D_sd}
    vdd_logic 15.0 {B_sd B_g C_sd}
    dp 16.5 {A1_sd B_sd C_g D_g}
    inn_f 18.0 {B_g}
} {
    set twin [expr {[dict exists $twins $net] ? [dict get $twins $net] : $net}]
    riser $net [expr {$axis - $offset}] $names
    riser $twin [expr {$axis + $offset}] $names
}
foreach {net x names} {
    clkb 0.0 {A2_g C_sd C_g D_sd D_g}
    clk -21.0 {B_g C_g D_g}
} {
    riser $net [expr {$axis + $x}] $names
}
foreach {net gate names} {
    qn set {C_sd C_g D_sd D_g}
    q clr {C_sd C_g D_sd D_g}
    comp out {C_sd D_sd}
    clkd clkd {C_sd C_g D_sd D_g}
    tailb tail {C_sd C_g D_sd}
} {
    riser $net [dict get $after $gate] $names
}

# vss: the ring up the gap between the capacitors to the tie row, the tie row to the latch's
# tracks, the top ring to the logic's
stack 1 3 [expr {$axis - 0.3}] 0.3 [expr {$axis + 0.3}] 1.7
stack 1 3 [expr {$axis - 0.3}] [expr {$tie_low + 0.4}] [expr {$axis + 0.3}] [expr {$tie_high - 0.4}]
rect m3 [expr {$axis - 0.3}] 0.3 [expr {$axis + 0.3}] [expr {$tie_high - 0.4}]
foreach x [list [expr {$axis - 1.5}] [expr {$axis + 1.5}]] {
    stack 1 3 [expr {$x - 0.3}] [expr {$tie_low + 0.4}] [expr {$x + 0.3}] [expr {$tie_high - 0.4}]
    riser vss $x {A1_sd A1_g A2_sd A2_g} [expr {$tie_low + 0.55}]
}
foreach x [list [expr {$axis - 19.0}] [expr {$axis + 19.0}]] {
    stack 1 3 [expr {$x - 0.3}] [expr {$height - 1.6}] [expr {$x + 0.3}] [expr {$height - 0.4}]
    riser vss $x {D_sd} [expr {$height - 1.45}]
}

edge_pin vdd_logic C_sd left
edge_pin clk D_g left
edge_pin comp D_sd right

# Tracks, drawn last: a split track, a plain twin pair and any other track of the latch's channels
# over one mirrored span, a shield over its whole channel, every inner net labelled once
proc mirrored {low high other_low other_high} {
    set low [expr {min($low, 2 * $::axis - $other_high)}]
    return [list $low [expr {max($high, 2 * $::axis - $other_low)}]]
}

proc segment {name index low high net} {
    set ty [level $name $index]
    rect m2 [expr {$low - 0.25}] [expr {$ty - 0.15}] [expr {$high + 0.25}] [expr {$ty + 0.15}]
    if {$net ni {vss vdd_logic clk comp} && $net ni $::labelled} {
        netlabel $net m2 [expr {$low - 0.25}] [expr {$ty - 0.15}] [expr {$high + 0.25}] [expr {$ty + 0.15}]
        lappend ::labelled $net
    }
}

proc joined {name index} {
    set found {}
    foreach side {0 1} {
        if {[dict exists $::spans [list $name $index $side]]} {
            lappend found {*}[dict get $::spans [list $name $index $side]]
        }
    }
    return [list [tcl::mathfunc::min {*}$found] [tcl::mathfunc::max {*}$found]]
}

set labelled {}
dict for {name channel} $channels {
    set entries [lindex $channel 2]
    set extent {}
    foreach key [dict keys $spans [list $name *]] {
        lappend extent {*}[dict get $spans $key]
    }
    set index -1
    foreach entry $entries {
        incr index
        set parts [split $entry |]
        if {[llength $parts] > 1} {
            lassign [dict get $spans [list $name $index 0]] low high
            lassign [mirrored $low $high {*}[dict get $spans [list $name $index 1]]] low high
            if {$high + 0.25 > $axis - 0.15} {
                error "track $entry of channel $name crosses the axis"
            }
            segment $name $index $low $high [lindex $parts 0]
            segment $name $index [expr {2 * $axis - $high}] [expr {2 * $axis - $low}] [lindex $parts 1]
            continue
        }
        if {$entry in {vss vdd_logic}} {
            segment $name $index [tcl::mathfunc::min {*}$extent] [tcl::mathfunc::max {*}$extent] $entry
            continue
        }
        if {![dict exists $spans [list $name $index 0]] && ![dict exists $spans [list $name $index 1]]} continue
        lassign [joined $name $index] low high
        set other [expr {[dict exists $twins $entry] ? [lsearch -exact $entries [dict get $twins $entry]] : -1}]
        if {$other >= 0} {
            lassign [mirrored $low $high {*}[joined $name $other]] low high
        } elseif {[string match {[AB]*} $name]} {
            lassign [mirrored $low $high $low $high] low high
        }
        segment $name $index $low $high $entry
    }
}

finish
