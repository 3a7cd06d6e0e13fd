# lna_core layout; arguments: netlist, folder of kit cells, GDS to write

source [file join [file dirname [info script]] draw.tcl]

begin lna_core

set q1 [matching {XQ1_[0-9]+}]
set replica [matching {XQR_[0-9]+}]
set emitter_units [matching {XRE_[0-9]+}]
set reference_units [matching {XRREF_[0-9]+}]
foreach {group minimum} [list q1 4 replica 4 emitter_units 1 reference_units 1] {
    if {[llength [set $group]] < $minimum} {
        error "netlist has too few devices for $group"
    }
}
if {[llength $q1] % 4 || [llength $replica] % 4} {
    error "the HBT array takes Q1 and replica counts in multiples of 4"
}

# Decap plates

set ce_pitch [expr {[micron [param XCE w]] + 1.2}]
set ce_size [micron [param XCE w]]
set ce_count [param XCE m]
set ce_columns [expr {$ce_count / 4}]
set margin 6.0
set plate0 [expr {$margin + 0.6}]

set middle_bottom [expr {$plate0 + 2 * $ce_pitch - 0.6 + 2.6}]
set middle_height 92.0
set middle_top [expr {$middle_bottom + $middle_height}]
set top_plate0 [expr {$middle_top + 3.0 + 0.6}]
set ce_right [expr {$plate0 + $ce_columns * $ce_pitch - 0.6}]
set column_left [expr {$ce_right + 5.0}]
set vcc_plate0 [expr {$top_plate0 + 2 * $ce_pitch + 3.0}]
set vcc_pitch [expr {[micron [param XCVCC w]] + 1.2}]
set width [expr {max($column_left + [micron [param XCBIAS w]] + 1.2 + $margin, $plate0 + 4 * $vcc_pitch + $margin)}]
set height [expr {$vcc_plate0 + [param XCVCC m] / 4 * $vcc_pitch - 0.6 + $margin}]
set center [expr {($middle_bottom + $middle_top) / 2.0}]

# C_E: two halves of plates above and below the middle row, top plates strapped on TopMetal2
set ce_index 0
foreach half [list $plate0 $top_plate0] {
    for {set row 0} {$row < 2} {incr row} {
        for {set column 0} {$column < $ce_columns} {incr column} {
            set x [expr {$plate0 + $column * $ce_pitch}]
            set y [expr {$half + $row * $ce_pitch}]
            plate ce [cellof XCE] XCE_[incr ce_index] $x $y $ce_size
        }
    }
}
lappend placed XCE

# Degeneration strap: a TopMetal2 band down the left edge joins both halves, the degen pin at its middle
set band_left [expr {$plate0 + 0.5}]
set band_right [expr {$band_left + 20.0}]
rect m7 $band_left [expr {$plate0 + 0.5}] $band_right [expr {$top_plate0 + 2 * $ce_pitch - 1.7}]
foreach half [list $plate0 $top_plate0] {
    strap ce $band_left [expr {$half + 0.5}] [expr {$ce_right - 0.5}] [expr {$half + 2 * $ce_pitch - 1.7}] h
}
pin degen m7 0 [expr {$center - 8.0}] $band_right [expr {$center + 8.0}]

# Supply decap along the top; its TopMetal2 strap is vcc_decap, fed from vcc through R_damp
set vcc_size [micron [param XCVCC w]]
for {set index 0} {$index < [param XCVCC m]} {incr index} {
    set x [expr {$plate0 + ($index % 4) * $vcc_pitch}]
    set y [expr {$vcc_plate0 + ($index / 4) * $vcc_pitch}]
    plate vcc [cellof XCVCC] XCVCC_[expr {$index + 1}] $x $y $vcc_size
}
lappend placed XCVCC
set vcc_top [expr {$vcc_plate0 + [param XCVCC m] / 4 * $vcc_pitch - 1.7}]
set vcc_right [expr {$plate0 + 4 * $vcc_pitch - 1.7}]
strap vcc [expr {$plate0 + 0.5}] [expr {$vcc_plate0 + 0.5}] $vcc_right $vcc_top h
rect m7 [expr {$vcc_right - 18.0}] [expr {$vcc_plate0 + 0.5}] $vcc_right $vcc_top

# Bias-line decap, bottom right
set bias_size [micron [param XCBIAS w]]
set bias_pitch [expr {$bias_size + 1.2}]
for {set index 0} {$index < [param XCBIAS m]} {incr index} {
    set x [expr {$column_left + 0.6}]
    set y [expr {$plate0 + $index * $bias_pitch}]
    plate bias [cellof XCBIAS] XCBIAS_[expr {$index + 1}] $x $y $bias_size
}
lappend placed XCBIAS
set bias_left [expr {$column_left + 0.6}]
set bias_top [expr {$plate0 + [param XCBIAS m] * $bias_pitch - 1.2}]
strap bias [expr {$bias_left + 0.5}] [expr {$plate0 + 0.5}] [expr {$bias_left + $bias_size - 0.5}] [expr {$bias_top - 0.5}] v

# Substrate ring and ground

tapline 0 0 $width 2.0
tapline 0 [expr {$height - 2.0}] $width $height
tapline 0 2.0 2.0 [expr {$height - 2.0}]
tapline [expr {$width - 2.0}] 2.0 $width [expr {$height - 2.0}]

# Decap bottom plates (Metal5) reach the ring through stacks along the outer edges
proc ground_edge {x1 y1 x2 y2 mx1 my1 mx2 my2} {
    rect m5 $mx1 $my1 $mx2 $my2
    stack 1 5 $x1 $y1 $x2 $y2
}
ground_edge 2.0 2.5 $ce_right 5.4   2.0 2.5 $ce_right 6.2
ground_edge 2.0 2.5 5.4 [expr {$middle_bottom - 3.0}]   2.0 2.5 6.2 [expr {$middle_bottom - 3.0}]
ground_edge 2.0 [expr {$middle_top + 3.0}] 5.4 [expr {$height - 2.5}]   2.0 [expr {$middle_top + 3.0}] 6.2 [expr {$height - 2.5}]
ground_edge 2.0 [expr {$height - 5.4}] [expr {$width - 2.0}] [expr {$height - 2.5}]   2.0 [expr {$height - 6.2}] [expr {$plate0 + 4 * $vcc_pitch - 0.4}] [expr {$height - 2.5}]
ground_edge $column_left 2.5 [expr {$width - 2.0}] 5.4   $ce_right 2.5 [expr {$width - 2.0}] 6.2
ground_edge [expr {$width - 5.4}] 2.5 [expr {$width - 2.0}] $bias_top   [expr {$bias_left + $bias_size}] 2.5 [expr {$width - 2.0}] $bias_top

# HBT array: Q1 and replica slices interleaved in two equal rows, each row mirror symmetric

proc interleave {first second count_first count_second} {
    set sequence {}
    while {$count_first > 0 || $count_second > 0} {
        if {$count_first > 0} {
            lappend sequence $first
            incr count_first -1
        }
        if {$count_second > 0} {
            lappend sequence $second
            incr count_second -1
        }
    }
    return $sequence
}

set half [interleave Q R [expr {[llength $q1] / 4}] [expr {[llength $replica] / 4}]]
set pattern [concat $half [lreverse $half]]

set array_left [expr {$band_right + 10.0}]
set row_a [expr {$middle_bottom + 25.0}]
set row_b [expr {$row_a + 10.0}]
set gap 1.0

# Rows share their columns, so each column's strap serves one net
set columns {}
set cursor $array_left
foreach kind $pattern {
    set name [expr {$kind eq "Q" ? [lindex $q1 0] : [lindex $replica 0]}]
    set origin [expr {$cursor + 3.35}]
    lappend columns [list $kind $origin [npn_span $name]]
    set cursor [expr {$origin + [npn_span $name] + 3.35 + $gap}]
}
set array_right [expr {$cursor - $gap}]

set q_next 0
set r_next 0
foreach row [list $row_a $row_b] {
    foreach column $columns {
        lassign $column kind origin span
        if {$kind eq "Q"} {
            place [lindex $q1 $q_next] $origin $row
            incr q_next
        } else {
            place [lindex $replica $r_next] $origin $row
            incr r_next
        }
    }
}

# Tracks (Metal3) above and below each row: collectors above, bases below
proc track {row side which} {
    # side C: 0 casc, 1 ibias; side B: 0 base, 1 rbase
    if {$side eq "C"} {
        return [lindex {{1.6 3.2} {3.7 4.5}} $which]
    }
    return [lindex {{-2.3 -1.5} {-3.6 -2.8}} $which]
}

set connector_base [expr {$array_left - 2.0}]
set connector_rbase [expr {$array_right + 1.5}]
set connector_ibias [expr {$array_right + 3.0}]
set connector_casc [expr {$array_right + 4.5}]
set connector_of [dict create casc $connector_casc ibias $connector_ibias base $connector_base rbase $connector_rbase]

foreach row [list $row_a $row_b] {
    foreach side {C B} {
        foreach which {0 1} {
            lassign [track $row $side $which] low high
            set net [lindex [expr {$side eq "C" ? {casc ibias} : {base rbase}}] $which]
            set x [dict get $connector_of $net]
            set left [expr {$net eq "base" ? $x - 0.4 : $array_left}]
            set right [expr {$net eq "base" ? $array_right : $x + 0.4}]
            rect m3 $left [expr {$row + $low}] $right [expr {$row + $high}]
            rect via2 [expr {$x - 0.4}] [expr {$row + $low}] [expr {$x + 0.4}] [expr {$row + $high}]
        }
    }
    foreach column $columns {
        lassign $column kind origin span
        set right [expr {$origin + $span}]
        # collector and base strips up to Metal2 and out to their tracks
        rect via1 [expr {$origin - 0.7}] [expr {$row + 1.03}] [expr {$right + 0.7}] [expr {$row + 1.24}]
        rect via1 [expr {$origin - 0.7}] [expr {$row - 1.25}] [expr {$right + 0.7}] [expr {$row - 1.04}]
        set stub [expr {$origin + $span / 2.0}]
        set which [expr {$kind eq "Q" ? 0 : 1}]
        lassign [track $row C $which] low high
        rect m2 [expr {$stub - 0.3}] [expr {$row + 1.03}] [expr {$stub + 0.3}] [expr {$row + $high}]
        rect via2 [expr {$stub - 0.3}] [expr {$row + $low}] [expr {$stub + 0.3}] [expr {$row + $high}]
        lassign [track $row B $which] low high
        rect m2 [expr {$stub - 0.3}] [expr {$row + $low}] [expr {$stub + 0.3}] [expr {$row - 1.04}]
        rect via2 [expr {$stub - 0.3}] [expr {$row + $low}] [expr {$stub + 0.3}] [expr {$row + $high}]
        # emitter strip up to the column's Metal4 strap
        stack 2 4 [expr {$origin - 0.8}] [expr {$row - 0.7}] [expr {$right + 0.8}] [expr {$row + 0.69}]
    }
}

# Column straps: Q1 columns end on the Metal5 emitter sheet, replica columns run down to the remit bus
set remit_low [expr {$middle_bottom + 13.0}]
set remit_high [expr {$row_a - 1.5}]
foreach column $columns {
    lassign $column kind origin span
    set left [expr {$origin - 0.8}]
    set right [expr {$origin + $span + 0.8}]
    if {$kind eq "Q"} {
        rect m4 $left [expr {$row_a - 0.7}] $right [expr {$row_b + 0.69}]
        rect via4 $left [expr {$row_a - 0.7}] $right [expr {$row_a + 0.69}]
        rect via4 $left [expr {$row_b - 0.7}] $right [expr {$row_b + 0.69}]
    } else {
        rect m4 [expr {$origin - 2.5}] $remit_low [expr {$origin + 2.5}] [expr {$row_b + 0.69}]
    }
}
rect m4 $array_left $remit_low $array_right $remit_high

# Emitter sheet, Metal5 and TopMetal1 together, and the emit pin beside degen
set emit_low [expr {$middle_bottom + 14.5}]
set emit_pin_low [expr {$middle_bottom + 19.5}]
set emit_high [expr {$row_b + 1.5}]
set sheet_left [expr {$array_left - 8.0}]
rect m5 $sheet_left $emit_low $array_right $emit_high
stack 5 6 [expr {$sheet_left + 0.5}] [expr {$emit_low + 0.5}] [expr {$array_right - 0.5}] [expr {$emit_high - 0.5}]
rect m5 0 $emit_pin_low $sheet_left $emit_high
stack 5 6 0.5 [expr {$emit_pin_low + 0.5}] [expr {$sheet_left + 0.5}] [expr {$emit_high - 0.5}]
pin emit m5 0 $emit_pin_low $array_left $emit_high
if {$emit_high > $center - 9.0} {
    error "the emit pin runs into the degen pin"
}

# Connectors (Metal2) join the tracks of both rows
proc connector {x low high} {
    rect m2 [expr {$x - 0.4}] $low [expr {$x + 0.4}] $high
}
lassign [track $row_a B 0] low high
connector $connector_base [expr {$row_a + $low}] [expr {$row_b - 1.5}]
lassign [track $row_a B 1] low high
connector $connector_rbase [expr {$row_a + $low}] [expr {$row_b - 2.8}]
connector $connector_ibias [expr {$row_a + 3.7}] [expr {$row_b + 4.5}]
connector $connector_casc [expr {$row_a + 1.6}] [expr {$row_b + 3.2}]

netlabel casc m2 [expr {$connector_casc - 0.4}] [expr {$row_a + 1.6}] [expr {$connector_casc + 0.4}] [expr {$row_b + 3.2}]
netlabel base m2 [expr {$connector_base - 0.4}] [expr {$row_a - 2.3}] [expr {$connector_base + 0.4}] [expr {$row_b - 1.5}]
netlabel rbase m2 [expr {$connector_rbase - 0.4}] [expr {$row_a - 3.6}] [expr {$connector_rbase + 0.4}] [expr {$row_b - 2.8}]
netlabel remit m4 $array_left $remit_low $array_right $remit_high

# Substrate ties around the array
set ring_left [expr {$array_left - 4.5}]
set ring_right [expr {$connector_casc + 1.5}]
set ring_bottom [expr {$row_a - 6.0}]
set ring_top [expr {$row_b + 5.5}]
tapline $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 2.0}]
tapline $ring_left [expr {$ring_top}] $ring_right [expr {$ring_top + 2.0}]
tapline $ring_left [expr {$ring_bottom + 2.0}] [expr {$ring_left + 2.0}] $ring_top
tapline [expr {$ring_right - 2.0}] [expr {$ring_bottom + 2.0}] $ring_right $ring_top
# The ring reaches the outer ring on Metal1 under the pins
rect m1 2.0 $ring_top $ring_left [expr {$ring_top + 2.0}]

# DC block: its plates face in and base as the netlist orders them (first pin on the top plate)
set cb_x [expr {$array_left + 0.6}]
set cb_y [expr {$ring_top + 4.1}]
set cb_size [micron [param XCB w]]
place XCB $cb_x $cb_y
set plate_layer [dict create top m6 bottom m5]
set plate_of [dict create [node XCB 0] top [node XCB 1] bottom]
set base_layer [dict get $plate_layer [dict get $plate_of base]]
set in_low [expr {$center + 14.0}]
set in_high [expr {$in_low + 10.0}]
# The in pin is TopMetal1 either way, since Metal5 at the edge is ground
if {[dict get $plate_of in] eq "top"} {
    pin in m6 0 $in_low [expr {$cb_x + 2.0}] $in_high
} else {
    rect m5 [expr {$cb_x - 4.6}] $in_low [expr {$cb_x + 2.0}] $in_high
    stack 5 6 [expr {$cb_x - 4.6}] [expr {$in_low + 0.5}] [expr {$cb_x - 3.5}] [expr {$in_high - 0.5}]
    pin in m6 0 $in_low [expr {$cb_x - 3.5}] $in_high
}
set base_top [expr {$cb_y + 1.6}]
connector $connector_base [expr {$row_b - 2.0}] $base_top
stack 2 [expr {$base_layer eq "m5" ? 5 : 6}] [expr {$connector_base - 0.5}] [expr {$base_top - 1.5}] [expr {$connector_base + 0.5}] $base_top
rect $base_layer [expr {$connector_base - 0.6}] [expr {$base_top - 1.6}] [expr {$cb_x + 2.0}] [expr {$base_top + 0.1}]

# R_iso beside the base connector: ibias on top from the upper ibias track, base below
set iso_x [expr {$array_left - 8.0}]
set iso_y [expr {$row_b + 4.3 - [res_length XRISO] - 0.43}]
place XRISO $iso_x $iso_y
lassign [head_top XRISO $iso_x $iso_y] x1 y1 x2 y2
rect m3 $x1 [expr {$row_b + 3.7}] $array_left [expr {$row_b + 4.5}]
stack 1 3 $x1 $y1 $x2 [expr {$row_b + 4.5}]
lassign [head_bottom XRISO $iso_x $iso_y] x1 y1 x2 y2
stack 1 2 $x1 [expr {$y1 - 1.0}] $x2 $y2
rect m2 $x1 [expr {$y1 - 1.0}] [expr {$connector_base + 0.4}] [expr {$y1 - 0.2}]
connector $connector_base [expr {$y1 - 1.0}] [expr {$row_a - 2.3}]

# Unit resistors: R_E, R_Erep and R_ref interleaved, a shorted dummy at each end
set unit [cellof [lindex $emitter_units 0]]
foreach name [concat $emitter_units $reference_units XREREP] {
    if {[cellof $name] ne $unit} {
        error "$name is not the unit resistor $unit"
    }
}
if {[llength $emitter_units] != 5 || [llength $reference_units] != 5} {
    error "the unit row is drawn for five R_E and five R_ref units"
}
# R_ref pairs (F1 F2) and (F3 F4) sit side by side, so the chain alternates bottom and top links
# and never crosses an R_E stack; LVS permutes resistor ends, so no unit is flipped
set units {D E F E F F E P E F F E D}
set unit_pitch 5.0
set unit_w [res_width XREREP]
set unit_l [res_length XREREP]
set row_x $array_left
set row_y [expr {$middle_bottom + 5.0}]
set head_high [expr {$row_y + $unit_l + 0.13}]
set head_low [expr {$row_y - 0.13}]
set plane_top [expr {$plate0 + 2 * $ce_pitch - 1.0}]
set link_low [expr {$middle_bottom + 0.2}]
set link_high [expr {$link_low + 2.0}]
set e_next 0
set f_next 0
set dummy 0
set unit_x [dict create]
set index 0
foreach kind $units {
    set x [expr {$row_x + $index * $unit_pitch}]
    switch $kind {
        E { set name [lindex $emitter_units $e_next]; incr e_next }
        F { set name [lindex $reference_units $f_next]; incr f_next }
        P { set name XREREP }
        D { set name XRDUMMY_[incr dummy] }
    }
    if {$kind eq "D"} {
        getcell $unit child 0 0 parent [format %.3f $x] [format %.3f $row_y]
        identify $name
        rect m1 [expr {$x + 0.02}] [expr {$row_y - 0.43}] [expr {$x + $unit_w - 0.02}] [expr {$row_y + $unit_l + 0.43}]
    } else {
        place $name $x $row_y
    }
    dict set unit_x $name $x
    if {$kind eq "F"} {
        # lower head down to the link level, Metal1 and Metal2 together
        rect via1 [expr {$x + 0.02}] $link_low [expr {$x + $unit_w - 0.02}] $head_low
    } else {
        # lower head to the C_E ground plate
        stack 1 5 [expr {$x + 0.1}] [expr {$row_y - 2.43}] [expr {$x + $unit_w - 0.1}] [expr {$head_low - 0.03}]
        rect m5 [expr {$x + 0.1}] $plane_top [expr {$x + $unit_w - 0.1}] [expr {$head_low - 0.03}]
    }
    if {$kind eq "E"} {
        stack 1 6 [expr {$x - 0.45}] $head_high [expr {$x + $unit_w + 0.45}] [expr {$head_high + 4.4}]
    }
    incr index
}
set row_end [expr {$row_x + [llength $units] * $unit_pitch}]

# R_E stacks share a TopMetal1 plate under the degen strap
set e_first [dict get $unit_x [lindex $emitter_units 0]]
set e_last [dict get $unit_x [lindex $emitter_units end]]
rect m6 [expr {$e_first - 0.8}] [expr {$head_high + 0.3}] [expr {$e_last + $unit_w + 0.8}] [expr {$head_high + 4.75}]
rect via6 [expr {$e_first - 0.8}] [expr {$head_high + 0.3}] [expr {$e_last + $unit_w + 0.8}] [expr {$head_high + 4.75}]
set degen_top [expr {$head_high + 5.3}]
# Joined to the lower C_E strap through two necks, 5 um clear of it elsewhere (TM2.bR)
set strap_top [expr {$plate0 + 2 * $ce_pitch - 1.7}]
rect m7 [expr {$row_x - 1.5}] [expr {$strap_top + 5.0}] $row_end $degen_top
rect m7 [expr {$row_x - 1.5}] [expr {$strap_top - 1.0}] [expr {$row_x + 8.5}] [expr {$strap_top + 5.0}]
rect m7 [expr {$row_end - 10.0}] [expr {$strap_top - 1.0}] $row_end [expr {$strap_top + 5.0}]

# R_ref chain: F0 and F1 linked below, F1 and F2 above, and so on; the last link below to R_half
set half_x [expr {$row_end + 1.0}]
place XRHALF $half_x $row_y
set chain [concat $reference_units XRHALF]
for {set link 0} {$link < [llength $reference_units]} {incr link} {
    set from_x [dict get $unit_x [lindex $chain $link]]
    set to [lindex $chain [expr {$link + 1}]]
    set to_x [expr {$to eq "XRHALF" ? $half_x : [dict get $unit_x $to]}]
    if {$link % 2 == 0} {
        rect via1 [expr {$from_x + 0.02}] $link_low [expr {$to_x + $unit_w - 0.02}] $link_high
        netlabel [node $to 0] m2 [expr {$from_x + 0.02}] $link_low [expr {$to_x + $unit_w - 0.02}] $link_high
    } else {
        rect m1 [expr {$from_x + 0.02}] $head_high [expr {$to_x + $unit_w - 0.02}] [expr {$head_high + 1.5}]
        netlabel [node $to 0] m1 [expr {$from_x + 0.02}] $head_high [expr {$to_x + $unit_w - 0.02}] [expr {$head_high + 1.5}]
    }
}
lassign [head_bottom XRHALF $half_x $row_y] x1 y1 x2 y2
rect via1 [expr {$x1 + 0.1}] $link_low [expr {$x1 + 2.0}] $y2
# R_half's upper head to ground beyond its end
lassign [head_top XRHALF $half_x $row_y] x1 y1 x2 y2
set drop [expr {$x2 + 0.8}]
rect m1 [expr {$x2 - 2.0}] $y1 [expr {$drop + 2.0}] [expr {$y2 + 0.5}]
stack 1 5 $drop [expr {$row_y - 2.43}] [expr {$drop + 2.0}] [expr {$y2 + 0.5}]
rect m5 $drop $plane_top [expr {$drop + 2.0}] [expr {$y2 + 0.5}]

# RRET sits on R_Erep's upper head, so the sense tap carries the replica current over no wire
set sense_x [dict get $unit_x XREREP]
set ret_w [res_width XRRET]
set ret_x [expr {$sense_x + $unit_w / 2.0 - $ret_w / 2.0}]
set ret_y [expr {$head_high + 1.35}]
place XRRET $ret_x $ret_y
lassign [head_bottom XRRET $ret_x $ret_y] x1 y1 x2 y2
rect m1 [expr {$sense_x + 0.02}] $head_high [expr {$sense_x + $unit_w - 0.02}] $y2
lassign [head_top XRRET $ret_x $ret_y] x1 y1 x2 y2
stack 1 4 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 1.0}] [expr {$remit_low + 0.5}]

# Sense and iref leave on Metal3 for the left edge, iref wide because it carries the reference current
set sense_level [expr {$degen_top + 1.0}]
set iref_low [expr {$sense_level + 1.2}]
set iref_high [expr {$iref_low + 3.0}]
lassign [head_bottom XRRET $ret_x $ret_y] x1 y1 x2 y2
rect via1 [expr {$x2 - 0.7}] [expr {$y1 + 0.03}] [expr {$x2 - 0.1}] [expr {$y2 - 0.03}]
rect m2 [expr {$x2 - 0.7}] [expr {$y1 + 0.03}] [expr {$x2 - 0.1}] [expr {$sense_level + 0.6}]
rect via2 [expr {$x2 - 0.7}] $sense_level [expr {$x2 - 0.1}] [expr {$sense_level + 0.6}]
rect m3 0 $sense_level [expr {$x2 - 0.1}] [expr {$sense_level + 0.6}]
pin sense m3 0 [expr {$sense_level - 0.2}] 2.0 [expr {$sense_level + 0.8}]
set iref_x [dict get $unit_x [lindex $reference_units 0]]
set force_x [expr {$iref_x + 0.9}]
rect via1 $force_x $head_high [expr {$iref_x + $unit_w - 0.1}] [expr {$head_high + 3.0}]
rect m2 $force_x $head_high [expr {$iref_x + $unit_w - 0.1}] $iref_high
rect via2 $force_x $iref_low [expr {$iref_x + $unit_w - 0.1}] $iref_high
rect m3 0 $iref_low [expr {$iref_x + $unit_w - 0.1}] $iref_high
pin iref m3 0 $iref_low 2.0 $iref_high

# Kelvin tap: its own Metal2 from R_ref's top head, beside the force line, to R_tap left of the row
set tap_x 31.0
set tap_y [expr {$row_y + 4.0}]
place XRTAP $tap_x $tap_y
set tap_level [expr {$degen_top - 0.6}]
rect via1 [expr {$iref_x + 0.1}] $head_high [expr {$iref_x + 0.65}] [expr {$head_high + 3.0}]
rect m2 [expr {$iref_x + 0.1}] $head_high [expr {$iref_x + 0.65}] [expr {$tap_level + 0.6}]
lassign [head_top XRTAP $tap_x $tap_y] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 [expr {$y2 + 1.0}]
rect via1 [expr {$x1 + 0.08}] [expr {$y2 + 0.1}] [expr {$x2 - 0.08}] [expr {$y2 + 0.9}]
rect m2 [expr {$x1 + 0.08}] [expr {$y2 + 0.1}] [expr {$x2 - 0.08}] [expr {$tap_level + 0.6}]
rect m2 [expr {$x1 + 0.08}] $tap_level [expr {$iref_x + 0.65}] [expr {$tap_level + 0.6}]
lassign [head_bottom XRTAP $tap_x $tap_y] x1 y1 x2 y2
rect m1 $x1 [expr {$y1 - 1.0}] $x2 $y2
rect via1 [expr {$x1 + 0.08}] [expr {$y1 - 0.9}] [expr {$x2 - 0.08}] [expr {$y1 - 0.1}]
rect via2 [expr {$x1 + 0.08}] [expr {$y1 - 0.9}] [expr {$x2 - 0.08}] [expr {$y1 - 0.1}]
rect m3 0 [expr {$y1 - 0.9}] [expr {$x2 - 0.08}] [expr {$y1 - 0.1}]
pin ref_tap m3 0 [expr {$y1 - 0.9}] 2.0 [expr {$y1 - 0.1}]

# Cascode-base decap and Q2 at the right end of the middle row
set casc_size [micron [param XCCASC w]]
set casc_pitch [expr {$casc_size + 1.2}]
set casc_x [expr {$connector_casc + 6.0}]
set casc_y [expr {$middle_top - 3.6 - $casc_size}]
for {set index 0} {$index < [param XCCASC m]} {incr index} {
    set x [expr {$casc_x + $index * $casc_pitch}]
    plate casc [cellof XCCASC] XCCASC_[expr {$index + 1}] $x $casc_y $casc_size
}
lappend placed XCCASC
set casc_right [expr {$casc_x + [param XCCASC m] * $casc_pitch - 1.2}]
strap casc [expr {$casc_x + 0.5}] [expr {$casc_y + 0.5}] [expr {$casc_right - 0.5}] [expr {$casc_y + $casc_size - 0.5}] h
rect m7 [expr {$casc_right - 18.0}] [expr {$casc_y + 0.5}] [expr {$casc_right - 0.5}] [expr {$casc_y + $casc_size - 0.5}]
# bottom plates join the upper C_E plates (vss)
rect m5 [expr {$casc_x - 0.6}] [expr {$casc_y + $casc_size}] [expr {$casc_right + 0.6}] [expr {$top_plate0}]

set q2_x [expr {$column_left + 9.0}]
set q2_y [expr {$row_a + 7.0}]
set q2_span [npn_span XQ2]
place XQ2 $q2_x $q2_y
rect via1 [expr {$q2_x - 0.7}] [expr {$q2_y + 1.03}] [expr {$q2_x + $q2_span + 0.7}] [expr {$q2_y + 1.24}]
rect via1 [expr {$q2_x - 0.7}] [expr {$q2_y - 1.25}] [expr {$q2_x + $q2_span + 0.7}] [expr {$q2_y - 1.04}]

# casc on Metal4 under C_CASC
set casc_low [expr {$q2_y - 2.0}]
set casc_high [expr {$q2_y + 2.0}]
stack 2 4 [expr {$connector_casc - 0.4}] $casc_low [expr {$connector_casc + 0.4}] $casc_high
stack 2 4 [expr {$q2_x - 0.8}] [expr {$q2_y - 0.7}] [expr {$q2_x + $q2_span + 0.8}] [expr {$q2_y + 0.69}]
rect m4 [expr {$connector_casc - 0.4}] $casc_low [expr {$q2_x + $q2_span + 0.8}] $casc_high

# cbase: Q2's base strip to a stack under the C_CASC strap
set stub [expr {$q2_x + $q2_span / 2.0}]
set cbase_x [expr {$casc_right + 3.0}]
set cbase_y [expr {$casc_y - 4.0}]
rect m2 [expr {$stub - 0.4}] [expr {$cbase_y}] [expr {$stub + 0.4}] [expr {$q2_y - 1.04}]
rect m2 $cbase_x $cbase_y [expr {$stub + 0.4}] [expr {$cbase_y + 1.0}]
stack 2 7 $cbase_x $cbase_y [expr {$cbase_x + 2.5}] [expr {$cbase_y + 2.5}]
rect m7 [expr {$casc_right - 10.0}] $cbase_y [expr {$cbase_x + 2.5}] [expr {$casc_y + 5.0}]
netlabel cbase m2 $cbase_x $cbase_y [expr {$stub + 0.4}] [expr {$cbase_y + 1.0}]

# out: Q2's collector strip straight up to TopMetal2 and the right edge
set out_low [expr {$q2_y + 4.5}]
rect m2 [expr {$stub - 0.4}] [expr {$q2_y + 1.03}] [expr {$stub + 0.4}] [expr {$out_low + 0.5}]
stack 2 7 [expr {$stub - 1.25}] $out_low [expr {$stub + 1.25}] [expr {$out_low + 2.5}]
pin out m7 [expr {$stub - 1.25}] $out_low $width [expr {$out_low + 4.0}]

# Ties beside Q2 and the stack diodes, joined to the right ring
set tie_x [expr {$width - 16.0}]
tapline $tie_x [expr {$q2_y - 10.0}] [expr {$tie_x + 2.0}] [expr {$middle_top + 70.0}]
rect m1 $tie_x [expr {$middle_top + 68.0}] [expr {$width - 2.0}] [expr {$middle_top + 70.0}]

# ibias: Metal4 above the array to the right column, then down its lane to the pin and the bias decap
set lane_ibias [expr {$column_left + 2.0}]
set ibias_upper [expr {$row_b + 5.0}]
connector $connector_ibias [expr {$row_b + 4.0}] [expr {$ibias_upper + 1.5}]
stack 2 4 [expr {$connector_ibias - 0.4}] $ibias_upper [expr {$connector_ibias + 0.4}] [expr {$ibias_upper + 1.5}]
rect m4 [expr {$connector_ibias - 0.4}] $ibias_upper [expr {$lane_ibias + 0.4}] [expr {$ibias_upper + 1.5}]
stack 3 4 [expr {$lane_ibias - 0.4}] $ibias_upper [expr {$lane_ibias + 0.4}] [expr {$ibias_upper + 1.5}]
set ibias_low [expr {$middle_bottom + 18.0}]
set ibias_high [expr {$ibias_low + 1.2}]
stack 3 4 [expr {$lane_ibias - 0.4}] $ibias_low [expr {$lane_ibias + 0.4}] $ibias_high
rect m4 [expr {$lane_ibias - 0.4}] $ibias_low [expr {$width - 2.0}] $ibias_high
pin ibias m4 [expr {$width - 2.0}] $ibias_low $width $ibias_high
set drop_x [expr {$bias_left + $bias_size / 2.0}]
rect m4 [expr {$drop_x - 1.0}] [expr {$bias_top + 2.0}] [expr {$drop_x + 1.0}] $ibias_high
stack 4 7 [expr {$drop_x - 1.5}] [expr {$bias_top + 2.0}] [expr {$drop_x + 1.5}] [expr {$bias_top + 5.0}]
rect m7 [expr {$bias_left + 0.5}] [expr {$bias_top - 1.0}] [expr {$bias_left + $bias_size - 0.5}] [expr {$bias_top + 5.0}]

# rbase: Metal3 from its connector to the right column
set rbase_low [expr {$sense_level + 2.0}]
set rbase_high [expr {$rbase_low + 0.8}]
connector $connector_rbase $rbase_low [expr {$row_a - 2.8}]
rect via2 [expr {$connector_rbase - 0.4}] $rbase_low [expr {$connector_rbase + 0.4}] $rbase_high

# Right column: R_comp, the cascode-base divider and the stack diodes
set lane_rbase [expr {$column_left + 4.4}]
set comp_x [expr {$column_left + 8.0}]
set comp_y [expr {$middle_top + 7.0}]
place XRCOMP $comp_x $comp_y
rect m3 [expr {$connector_rbase - 0.4}] $rbase_low [expr {$lane_rbase + 0.4}] $rbase_high
lassign [head_bottom XRCOMP $comp_x $comp_y] x1 y1 x2 y2
stack 1 3 $x1 [expr {$y1 - 1.7}] $x2 $y2
rect m3 [expr {$lane_rbase - 0.4}] $rbase_low [expr {$lane_rbase + 0.4}] $y2
rect m3 [expr {$lane_rbase - 0.4}] [expr {$y1 - 1.7}] $x2 $y2
lassign [head_top XRCOMP $comp_x $comp_y] x1 y1 x2 y2
stack 1 3 $x1 $y1 $x2 [expr {$y2 + 1.7}]
stack 3 4 [expr {$lane_ibias - 0.4}] $ibias_low [expr {$lane_ibias + 0.4}] $ibias_high
rect m3 [expr {$lane_ibias - 0.4}] $ibias_low [expr {$lane_ibias + 0.4}] [expr {$y2 + 1.7}]
rect m3 [expr {$lane_ibias - 0.4}] $y1 $x2 [expr {$y2 + 1.7}]

set top_x [expr {$comp_x + 6.0}]
set bottom_x [expr {$comp_x + 10.0}]
set divider [expr {$middle_top + 50.0}]
set top_y [expr {$divider + 2.0}]
set bottom_y [expr {$divider - 2.0 - [res_length XRBOT]}]
place XRTOP $top_x $top_y
place XRBOT $bottom_x $bottom_y
lassign [head_bottom XRTOP $top_x $top_y] x1 y1 x2 y2
stack 1 4 $x1 [expr {$y1 - 1.7}] $x2 $y2
lassign [head_top XRBOT $bottom_x $bottom_y] x1 y1 x2 y2
stack 1 4 $x1 $y1 $x2 [expr {$y2 + 1.7}]
set cbase_lane [expr {$column_left - 2.2}]
rect m4 [expr {$cbase_lane - 0.4}] [expr {$divider - 1.0}] $x2 [expr {$divider + 1.0}]
rect m3 [expr {$cbase_lane - 0.4}] [expr {$cbase_y}] [expr {$cbase_lane + 0.4}] [expr {$divider + 1.0}]
rect m3 [expr {$cbase_x}] [expr {$cbase_y}] [expr {$cbase_lane + 0.4}] [expr {$cbase_y + 2.5}]
stack 3 4 [expr {$cbase_lane - 0.4}] [expr {$divider - 1.0}] [expr {$cbase_lane + 0.4}] [expr {$divider + 1.0}]

# vcc: R_top's upper head to the pin
lassign [head_top XRTOP $top_x $top_y] x1 y1 x2 y2
set vcc_y [expr {$vcc_plate0 + 1.0}]
set vcc_left [expr {$x2 + 1.0}]
stack 1 4 $x1 $y1 $x2 [expr {$y2 + 1.7}]
rect m4 $x1 $y1 $x2 [expr {$vcc_y + 3.0}]
stack 4 7 [expr {$x1 - 1.0}] $vcc_y $vcc_left [expr {$vcc_y + 3.0}]
pin vcc m7 $vcc_left $vcc_y [expr {$width - 2.0}] [expr {$vcc_y + 6.0}]

# R_damp beside the supply decap, in series with it: its lower head stands on the vcc pin and its upper
# head joins the decap strap (vcc_decap) on a TopMetal2 bar. Each head is stacked to Metal5 over its
# whole width and 8 um out, and on to TopMetal2 beyond 2 um, so the two TopMetal2 ends stay 5 um apart
# (TM2.bR). Magic sets Via1 5 nm inside its box, so each stack stands inside its own Metal1 (V1.c, V1.c1).
set damp_x [expr {$column_left + 1.0}]
set damp_y [expr {$vcc_y + 14.0}]
set reach 8.0
if {$damp_x + [res_width XRDAMP] > $width - 4.0} {
    error "R_damp is wider than the right column"
}
place XRDAMP $damp_x $damp_y
lassign [head_bottom XRDAMP $damp_x $damp_y] x1 y1 x2 y2
rect m1 $x1 [expr {$y1 - $reach}] $x2 $y2
stack 1 5 [expr {$x1 + 0.1}] [expr {$y1 - $reach + 0.05}] [expr {$x2 - 0.1}] [expr {$y2 - 0.03}]
stack 5 7 [expr {$x1 + 0.1}] [expr {$y1 - $reach + 0.05}] [expr {$x2 - 0.1}] [expr {$y1 - 2.0}]
rect m7 $x1 $vcc_y [expr {max($x2, $vcc_left)}] [expr {$y1 - 2.0}]
lassign [head_top XRDAMP $damp_x $damp_y] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 [expr {$y2 + $reach}]
stack 1 5 [expr {$x1 + 0.1}] [expr {$y1 + 0.03}] [expr {$x2 - 0.1}] [expr {$y2 + $reach - 0.05}]
stack 5 7 [expr {$x1 + 0.1}] [expr {$y2 + 2.0}] [expr {$x2 - 0.1}] [expr {$y2 + $reach - 0.05}]
rect m7 [expr {$vcc_right - 18.0}] [expr {$y2 + 2.0}] $x2 [expr {$y2 + 22.0}]
netlabel vcc_decap m7 [expr {$vcc_right - 18.0}] [expr {$y2 + 2.0}] $x2 [expr {$y2 + 22.0}]

# Stack diodes: QD1 above R_bot's foot, QD2 above QD1
set diode_x [expr {$bottom_x + 11.0}]
set diode1_y [expr {$bottom_y + 6.0}]
set diode2_y [expr {$diode1_y + 11.0}]
place XQD1 $diode_x $diode1_y
place XQD2 $diode_x $diode2_y
foreach y [list $diode1_y $diode2_y] {
    rect via1 [expr {$diode_x - 0.7}] [expr {$y + 1.03}] [expr {$diode_x + 0.7}] [expr {$y + 1.24}]
    rect via1 [expr {$diode_x - 0.7}] [expr {$y - 1.25}] [expr {$diode_x + 0.7}] [expr {$y - 1.04}]
}
# QD1: collector and base joined on the right, fed from R_bot's foot
rect m2 [expr {$diode_x - 0.7}] [expr {$diode1_y + 1.03}] [expr {$diode_x + 2.0}] [expr {$diode1_y + 1.24}]
rect m2 [expr {$diode_x - 0.7}] [expr {$diode1_y - 1.25}] [expr {$diode_x + 2.0}] [expr {$diode1_y - 1.04}]
lassign [head_bottom XRBOT $bottom_x $bottom_y] x1 y1 x2 y2
rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.03}] [expr {$x2 - 0.1}] [expr {$y2 - 0.03}]
rect m2 $x1 [expr {$y1 + 0.03}] [expr {$diode_x + 2.0}] [expr {$y2 - 0.03}]
rect m2 [expr {$diode_x + 1.4}] [expr {$y1 + 0.03}] [expr {$diode_x + 2.0}] [expr {$diode1_y + 1.24}]
netlabel stack1 m2 [expr {$diode_x + 1.4}] [expr {$y1 + 0.03}] [expr {$diode_x + 2.0}] [expr {$diode1_y + 1.24}]
# QD2: collector and base joined on the left, fed from QD1's emitter on Metal3
rect m2 [expr {$diode_x - 2.0}] [expr {$diode2_y + 1.03}] [expr {$diode_x + 0.7}] [expr {$diode2_y + 1.24}]
rect m2 [expr {$diode_x - 2.0}] [expr {$diode2_y - 1.25}] [expr {$diode_x + 0.7}] [expr {$diode2_y - 1.04}]
rect m2 [expr {$diode_x - 2.0}] [expr {$diode2_y - 1.25}] [expr {$diode_x - 1.4}] [expr {$diode2_y + 1.24}]
stack 2 3 [expr {$diode_x - 0.8}] [expr {$diode1_y - 0.7}] [expr {$diode_x + 0.8}] [expr {$diode1_y + 0.69}]
rect m3 [expr {$diode_x - 0.8}] [expr {$diode1_y - 0.7}] [expr {$diode_x}] [expr {$diode2_y - 1.6}]
rect m3 [expr {$diode_x - 2.0}] [expr {$diode2_y - 2.4}] [expr {$diode_x}] [expr {$diode2_y - 1.6}]
rect m2 [expr {$diode_x - 2.0}] [expr {$diode2_y - 2.4}] [expr {$diode_x - 1.4}] [expr {$diode2_y - 1.25}]
rect via2 [expr {$diode_x - 2.0}] [expr {$diode2_y - 2.4}] [expr {$diode_x - 1.4}] [expr {$diode2_y - 1.6}]
netlabel stack2 m3 [expr {$diode_x - 0.8}] [expr {$diode1_y - 0.7}] [expr {$diode_x}] [expr {$diode2_y - 1.6}]
# QD2's emitter to the tie line
rect m2 [expr {$diode_x + 0.9}] [expr {$diode2_y - 0.7}] [expr {$tie_x + 2.0}] [expr {$diode2_y + 0.69}]
rect via1 $tie_x [expr {$diode2_y - 0.7}] [expr {$tie_x + 2.0}] [expr {$diode2_y + 0.69}]

# Both C_E halves share their Metal5 on the right; the ground pin sits on the left just under emit
rect m5 [expr {$ce_right - 5.4}] [expr {$middle_bottom - 3.0}] $ce_right [expr {$middle_top + 3.5}]
pin vss m5 2.0 [expr {$middle_bottom - 10.0}] 6.2 [expr {$emit_pin_low - 0.6}]
# The upper half returns past the emit pin on a wide Metal1 strip
stack 1 5 2.0 [expr {$emit_high + 0.6}] 5.4 [expr {$middle_top + 3.0}]
rect m5 2.0 [expr {$emit_high + 0.6}] 6.2 [expr {$middle_top + 3.0}]
rect m1 0 [expr {$middle_bottom - 3.0}] 6.2 [expr {$emit_high + 0.6}]

finish
