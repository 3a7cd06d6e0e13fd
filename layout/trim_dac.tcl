# trim_dac layout; arguments: netlist, folder of kit cells, GDS to write

source [file join [file dirname [info script]] draw.tcl]

begin trim_dac

# Wiring helpers

proc via {level x y} {
    rect via$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc vline {layer x y1 y2} {
    set half [expr {$layer eq "m2" ? 0.1 : 0.2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Metal3 tracks given as net and width, 0.4 um apart, returning each net's centre line
proc band {tracks base x1 x2} {
    set centers [dict create]
    set y [expr {$base + 0.2}]
    foreach {net width} $tracks {
        rect m3 $x1 $y $x2 [expr {$y + $width}]
        dict set centers $net [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + 0.4}]
    }
    return $centers
}

proc band_height {tracks} {
    set height 0.0
    foreach {net width} $tracks {
        set height [expr {$height + $width + 0.4}]
    }
    return $height
}

proc narrow {nets} {
    set tracks {}
    foreach net $nets {
        lappend tracks $net 0.4
    }
    return $tracks
}

# A terminal at x y taken on Metal2 to its track
proc drop {x y track} {
    via 1 $x $y
    vline m2 $x $y $track
    via 2 $x $track
}

# Poly tab and contact 0.3 um wide beyond the channel end at edge (direction 1 above, -1 below),
# returning the contact's centre line
proc gate_contact {x edge direction} {
    set near [expr {$edge + $direction * 0.1}]
    set inner [expr {$edge + $direction * 0.3}]
    set outer [expr {$edge + $direction * 0.6}]
    rect poly $x [expr {min($near, $outer)}] [expr {$x + 0.3}] [expr {max($near, $outer)}]
    rect pc $x [expr {min($inner, $outer)}] [expr {$x + 0.3}] [expr {max($inner, $outer)}]
    return [expr {$edge + $direction * 0.45}]
}

proc active_width {name} {
    return [expr {[micron [param $name l]] + 0.68}]
}

# Spine: one Metal4 line a net left of the array, joining the rows' tracks

set spine_nets {vss iref ref vcc sum}
foreach bit {0 1 2 3 4 5} {
    lappend spine_nets drain$bit
}
lappend spine_nets fix_drain
set spine_x [dict create]
set spine_y [dict create]
set index 0
foreach net $spine_nets {
    dict set spine_x $net [expr {3.0 + $index}]
    dict set spine_y $net {}
    incr index
}

proc tie {net y} {
    via 3 [dict get $::spine_x $net] $y
    dict lappend ::spine_y $net $y
}

# Floorplan

set pitch 4.2
set rows 3
set columns 49
set array_left 23.0
set array_right [expr {$array_left + ($columns + 2) * $pitch}]
set mirror_pitch 3.4
set mirror_columns 62
set right_edge [expr {$array_right + 2.0}]
set track_left 2.5

# The sink sources carry the bit currents to the degeneration row, so their tracks and straps
# widen with the current: 0.1 mV of drop on bit 5 is 0.016 LSB.
set source_tracks {source0 0.4 source1 0.4 source2 0.4 source3 0.8 source4 1.2 source5 2.0 fix_source 2.0 ref 1.2}
set drain_nets {drain0 drain1 drain2 drain3 drain4 drain5 fix_drain iref}
set switch_nets {sum vcc steer0 steer1 steer2 steer3 steer4 steer5 dump0 dump1 dump2 dump3 dump4 dump5}
set resistor_tracks [list vss 0.4 {*}[lrange $source_tracks 0 end-2]]
set sink_offset [expr {2.5 + [band_height $source_tracks] + 1.1}]

set mirror_bottom 3.8
set resistor_base 28.0
set row_base [expr {$resistor_base + 45.0 + [band_height $resistor_tracks] + 0.5}]
set row_height [expr {$sink_offset + 12.2 + 2.2 + [band_height [narrow $switch_nets]] + 0.6}]
set shifter_base [expr {$row_base + $rows * $row_height + 2.0}]
set top_edge [expr {$shifter_base + 24.0}]

# Unit array: bits, fixed part and reference fingers, point symmetric about the centre unit

# Pairs of units go to the first half in the order that keeps each group's share even, and each
# pair's second unit sits at the mirror position. The fixed part and the reference have odd
# counts, so one pair holds one unit of each.
set quota [dict create]
foreach bit {5 4 3 2 1} {
    dict set quota $bit [expr {[param XMSINK$bit m] / 2}]
}
dict set quota fix [expr {[param XMFIX m] / 2}]
dict set quota ref [expr {[param XMREF m] / 2}]
dict set quota mix [expr {[param XMFIX m] % 2}]
set slots [expr {($rows * $columns - 1) / 2}]
set total 0
dict for {group count} $quota {
    incr total $count
}
if {[param XMSINK0 m] != 1 || [param XMFIX m] % 2 != [param XMREF m] % 2 || $total != $slots} {
    error "the unit array is drawn for [expr {$rows * $columns}] units, bit 0 at its centre"
}
set given [dict create]
dict for {group count} $quota {
    dict set given $group 0
}
set kind [dict create]
for {set slot 0} {$slot < $slots} {incr slot} {
    set best ""
    dict for {group count} $quota {
        set score [expr {$count * ($slot + 1.0) / $slots - [dict get $given $group]}]
        if {$best eq "" || $score > $best_score + 1e-9} {
            set best $group
            set best_score $score
        }
    }
    dict incr given $best
    set row [expr {$slot / $columns}]
    set column [expr {$slot % $columns}]
    set mirror "[expr {$rows - 1 - $row}],[expr {$columns - 1 - $column}]"
    if {$best eq "mix"} {
        dict set kind $row,$column fix
        dict set kind $mirror ref
    } else {
        dict set kind $row,$column $best
        dict set kind $mirror $best
    }
}
dict set kind [expr {$rows / 2}],[expr {$columns / 2}] 0

set unit_count [dict create]
proc next_unit {name} {
    dict incr ::unit_count $name
    return [dict get $::unit_count $name]
}

set switch_tracks {}
set source_rows {}

set sink_cell [cellof XMSINK0]
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row_base + $row * $row_height}]
    set sink_y [expr {$base + $sink_offset}]
    set switch_y [expr {$sink_y + 12.2}]

    tapline [expr {$array_left - 2.0}] $base [expr {$array_right + 2.0}] [expr {$base + 2.0}]
    set sources [band $source_tracks [expr {$base + 2.5}] $track_left $array_right]
    set drains [band [narrow $drain_nets] [expr {$sink_y + 5.2}] $track_left $array_right]
    set switches [band [narrow $switch_nets] [expr {$switch_y + 2.2}] $track_left $array_right]
    lappend switch_tracks $switches
    lappend source_rows $sources
    tie ref [dict get $sources ref]
    foreach net $drain_nets {
        tie $net [dict get $drains $net]
    }
    tie sum [dict get $switches sum]
    tie vcc [dict get $switches vcc]

    # Shared gate line on Metal1 under the sinks, carried over the dummy to the iref spine on Metal2
    set gate_y [expr {$sink_y - 0.45}]
    set gate_left [expr {$array_left + 3.3}]
    set gate_right [expr {$array_right - $pitch - 0.4}]
    rect m1 $gate_left [expr {$gate_y - 0.2}] $gate_right [expr {$gate_y + 0.2}]
    via 1 [expr {$gate_left + 0.2}] $gate_y
    rect m2 [dict get $spine_x iref] [expr {$gate_y - 0.1}] [expr {$gate_left + 0.2}] [expr {$gate_y + 0.1}]
    via 2 [dict get $spine_x iref] $gate_y
    tie iref $gate_y

    # End dummies, every terminal on the substrate ties beside them
    foreach column [list 0 [expr {$columns + 1}]] {
        set x [expr {$array_left + $column * $pitch + 0.4}]
        extra $sink_cell $x $sink_y
        gate_contact [expr {$x + 1.19}] $sink_y -1
        set left [expr {$column == 0 ? $array_left : $x + 0.07}]
        set right [expr {$column == 0 ? $x + 2.61 : $array_right}]
        rect m1 $left [expr {$sink_y - 0.6}] $right [expr {$sink_y + 4.0}]
    }

    for {set column 0} {$column < $columns} {incr column} {
        set group [dict get $kind $row,$column]
        set x [expr {$array_left + ($column + 1) * $pitch}]
        set sink_x [expr {$x + 0.4}]
        switch $group {
            fix { set sink XMFIX; set source_net fix_source; set drain_net fix_drain }
            ref { set sink XMREF; set source_net ref; set drain_net iref }
            default { set sink XMSINK$group; set source_net source$group; set drain_net drain$group }
        }
        unit $sink [next_unit $sink] $sink_x $sink_y
        gate_contact [expr {$sink_x + 1.19}] $sink_y -1

        # source down, drain up through its track to the switches
        drop [expr {$x + 0.55}] [expr {$sink_y + 2.0}] [dict get $sources $source_net]
        set jog [expr {$sink_y + 4.53}]
        rect m1 [expr {$x + 2.85}] [expr {$sink_y + 3.8}] [expr {$x + 3.01}] [expr {$jog + 0.2}]
        rect m1 [expr {$x + 1.57}] [expr {$jog - 0.2}] [expr {$x + 3.01}] [expr {$jog + 0.2}]
        via 1 [expr {$x + 1.77}] $jog
        if {$group eq "ref"} {
            vline m2 [expr {$x + 1.77}] $jog [dict get $drains iref]
            via 2 [expr {$x + 1.77}] [dict get $drains iref]
            continue
        }
        set bridge [expr {$switch_y + 0.5}]
        vline m2 [expr {$x + 1.77}] $jog $bridge
        via 2 [expr {$x + 1.77}] [dict get $drains $drain_net]
        rect m1 [expr {$x + 1.30}] [expr {$bridge - 0.2}] [expr {$x + 2.23}] [expr {$bridge + 0.2}]
        via 1 [expr {$x + 1.77}] $bridge

        # steering switch (or the fixed part's always-on switch) to sum, dump switch to vcc
        set steer [expr {$group eq "fix" ? "XMFIXON" : "XMSTEER$group"}]
        set steer_gate [expr {$group eq "fix" ? "vcc" : "steer$group"}]
        unit $steer [next_unit $steer] [expr {$x + 0.4}] $switch_y
        set contact [gate_contact [expr {$x + 0.89}] [expr {$switch_y + 1.0}] 1]
        drop [expr {$x + 1.07}] $contact [dict get $switches $steer_gate]
        drop [expr {$x + 0.55}] $bridge [dict get $switches sum]
        if {$group eq "fix"} continue
        set dump XMDUMP$group
        unit $dump [next_unit $dump] [expr {$x + 2.0}] $switch_y
        gate_contact [expr {$x + 2.34}] [expr {$switch_y + 1.0}] 1
        drop [expr {$x + 2.41}] $contact [dict get $switches dump$group]
        drop [expr {$x + 2.98}] $bridge [dict get $switches vcc]
    }
}
set array_top [expr {$row_base + $rows * $row_height}]
tapline [expr {$array_left - 2.0}] $array_top [expr {$array_right + 2.0}] [expr {$array_top + 2.0}]
# Side ties run between the row ties, so no two tiles overlap
set low $resistor_base
for {set row 0} {$row <= $rows} {incr row} {
    set high [expr {$row_base + $row * $row_height}]
    tapline [expr {$array_left - 2.0}] [expr {$low + 2.0}] $array_left $high
    tapline $array_right [expr {$low + 2.0}] [expr {$array_right + 2.0}] $high
    set low $high
}

# Degeneration row: the fixed part and bits 5 and 4 outside, the series chains in the middle

set resistor_y [expr {$resistor_base + 3.5}]
tapline [expr {$array_left - 2.0}] $resistor_base [expr {$array_right + 2.0}] [expr {$resistor_base + 2.0}]
set resistor_centers [band $resistor_tracks [expr {$resistor_base + 45.0}] $track_left $array_right]
set vss_track [dict get $resistor_centers vss]
tie vss $vss_track
stack 1 3 [expr {$array_left - 1.2}] [expr {$vss_track - 0.2}] [expr {$array_left - 0.8}] [expr {$vss_track + 0.2}]

set resistor_order {D F F F F 5 5 4 1 1 1 1 0 0 0 0 0 0 0 0 2 2 3 4 5 5 F F F F D}
set chain_next [dict create 0 0 1 0 2 0]
set dummy_cell [cellof XRDEG3]
set resistor_left [expr {($array_left + $array_right) / 2.0 - 0.5 - ([llength $resistor_order] - 1) * 1.25}]
set index 0
foreach entry $resistor_order {
    set x [expr {$resistor_left + $index * 2.5}]
    incr index
    set link ""
    switch $entry {
        D { set name XRDEG3; set top vss; set bottom vss }
        F { set name XRFIX; set top fix_source; set bottom vss }
        3 { set name XRDEG3; set top source3; set bottom vss }
        4 - 5 { set name XRDEG$entry; set top source$entry; set bottom vss }
        default {
            # chain segment k: linked below to k+1 when k is even, above when odd
            set segment [dict get $chain_next $entry]
            dict incr chain_next $entry
            set count [llength [matching "XRDEG${entry}_\\d+"]]
            set name XRDEG${entry}_$segment
            set top [expr {$segment == 0 ? "source$entry" : ($segment == $count - 1 ? "vss" : "")}]
            set bottom ""
            if {$segment < $count - 1} {
                set link [expr {$segment % 2 == 0 ? "bottom" : "top"}]
            }
        }
    }
    if {$entry eq "D"} {
        extra $dummy_cell $x $resistor_y
    } elseif {$entry in {F 4 5}} {
        unit $name [next_unit $name] $x $resistor_y
    } else {
        place $name $x $resistor_y
    }
    lassign [head_top $name $x $resistor_y] x1 y1 x2 y2
    if {$top ne ""} {
        set center [dict get $resistor_centers $top]
        set half [expr {[dict get $resistor_tracks $top] / 2.0}]
        rect via1 [expr {$x + 0.1}] [expr {$y1 - 0.05}] [expr {$x + 0.9}] [expr {$y2 + 0.05}]
        rect m2 [expr {$x + 0.1}] $y1 [expr {$x + 0.9}] [expr {$center + $half}]
        rect via2 [expr {$x + 0.1}] [expr {$center - $half}] [expr {$x + 0.9}] [expr {$center + $half}]
    }
    if {$link eq "top"} {
        rect m1 $x1 $y1 [expr {$x2 + 2.5}] $y2
    }
    lassign [head_bottom $name $x $resistor_y] x1 y1 x2 y2
    if {$bottom eq "vss"} {
        rect m1 $x1 [expr {$resistor_base + 1.9}] $x2 $y2
    }
    if {$link eq "bottom"} {
        rect m1 $x1 $y1 [expr {$x2 + 2.5}] $y2
    }
}

# Source straps on Metal4 down the middle of the array, clear of the steer and dump lines, from
# every row's source track to the degeneration row
set straps {source0 0.4 source1 0.4 source2 0.4 source3 0.8 source4 1.6 source5 3.0 fix_source 3.0}
set span -0.6
foreach {net width} $straps {
    set span [expr {$span + $width + 0.6}]
}
set x [expr {($array_left + $array_right) / 2.0 - $span / 2.0}]
foreach {net width} $straps {
    set low [dict get $resistor_centers $net]
    set low_half [expr {[dict get $resistor_tracks $net] / 2.0}]
    set high [dict get [lindex $source_rows end] $net]
    set high_half [expr {[dict get $source_tracks $net] / 2.0}]
    rect m4 $x [expr {$low - $low_half}] [expr {$x + $width}] [expr {$high + $high_half}]
    rect via3 $x [expr {$low - $low_half}] [expr {$x + $width}] [expr {$low + $low_half}]
    foreach sources $source_rows {
        set center [dict get $sources $net]
        rect via3 $x [expr {$center - $high_half}] [expr {$x + $width}] [expr {$center + $high_half}]
    }
    set x [expr {$x + $width + 0.6}]
}

# Output mirror: MSUM and MOUT interdigitated (O S O) with a dummy at each end, sources to the
# vcc rail above, drains to the tracks below

set mirror_tracks [band [narrow {iout sum}] 1.1 $track_left $right_edge]
tie sum [dict get $mirror_tracks sum]
set mirror_left [expr {$array_left + 0.62}]
set rail_low [expr {$mirror_bottom + 20.4}]
set rail_high [expr {$rail_low + 2.0}]
rect m1 [expr {[dict get $spine_x vcc] - 0.5}] $rail_low [expr {$mirror_left + ($mirror_columns - 1) * $mirror_pitch + 2.68}] $rail_high
stack 1 4 [expr {[dict get $spine_x vcc] - 0.2}] [expr {$rail_low + 0.8}] [expr {[dict get $spine_x vcc] + 0.2}] [expr {$rail_low + 1.2}]
dict lappend spine_y vcc [expr {$rail_low + 1.0}]
set mirror_right [expr {$mirror_left + ($mirror_columns - 1) * $mirror_pitch + 3.3}]
rect nwell $array_left 0 $mirror_right [expr {$rail_high + 0.4}]
# A second row of well ties under the tracks, so every part of the 20 um fingers is within 20 um
# of one (LU.a)
rect m1 $array_left 0.35 [expr {$mirror_right - 0.62}] 1.25
set mirror_gate [expr {$mirror_bottom - 0.45}]
rect m1 [expr {$mirror_left + $mirror_pitch + 0.6}] [expr {$mirror_gate - 0.2}] [expr {$mirror_left + ($mirror_columns - 2) * $mirror_pitch + 2.1}] [expr {$mirror_gate + 0.2}]
drop [expr {$mirror_left + $mirror_pitch + 1.34}] $mirror_gate [dict get $mirror_tracks sum]
set mirror_cell [cellof XMSUM]
for {set column 0} {$column < $mirror_columns} {incr column} {
    set x [expr {$mirror_left + $column * $mirror_pitch}]
    extra ntap1_tile [expr {$x + 0.6}] [expr {$rail_low + 0.5}]
    extra ntap1_tile [expr {$x + 0.6}] 0.3
    gate_contact [expr {$x + 1.19}] $mirror_bottom -1
    if {$column == 0 || $column == $mirror_columns - 1} {
        extra $mirror_cell $x $mirror_bottom
        rect m1 [expr {$x + 0.07}] 0.35 [expr {$x + 2.61}] $rail_low
        continue
    }
    set name [expr {($column - 1) % 3 == 1 ? "XMSUM" : "XMOUT"}]
    unit $name [next_unit $name] $x $mirror_bottom
    rect m1 [expr {$x + 0.07}] [expr {$mirror_bottom + 20.0}] [expr {$x + 0.23}] $rail_low
    drop [expr {$x + 2.53}] [expr {$mirror_bottom + 0.45}] [dict get $mirror_tracks [node $name 0]]
}

# iout climbs the right edge to the top, where the core's bias input is
set iout_x [expr {$right_edge - 0.7}]
via 3 $iout_x [dict get $mirror_tracks iout]
rect m4 [expr {$iout_x - 0.5}] [expr {[dict get $mirror_tracks iout] - 0.2}] [expr {$iout_x + 0.5}] $top_edge

# Level shifters and switch drivers, one slice a bit above the array

set slice_width 29.5
set nmos_y [expr {$shifter_base + 1.0}]
set pmos_y [expr {$shifter_base + 12.0}]
set supply_low [expr {$shifter_base + 17.0}]
set supply_high [expr {$supply_low + 2.0}]
set vcc_bus [expr {$shifter_base + 20.4}]
set logic_bus [expr {$shifter_base + 21.8}]
set shifter_nets {code code_bar shift shift_bar steer dump}
# Device, offset in the slice, drain and gate nets. Neighbours' thick-oxide and pSD areas either
# overlap or keep their 0.86 and 0.31 um spacing.
set nmos_slice {MINVN 0.6 code_bar code MPULL 3.2 shift_bar code MPULLBAR 5.8 shift code_bar MSTEERN 8.4 steer shift_bar MDUMPN 11.0 dump shift}
set pmos_slice {MINVP 14.0 code_bar code MHOLD 18.4 shift_bar shift MHOLDBAR 21.8 shift shift_bar MSTEERP 24.8 steer shift_bar MDUMPP 26.2 dump shift}

rect m3 [expr {[dict get $spine_x vcc] - 0.2}] [expr {$vcc_bus - 0.4}] [expr {$array_left + 6 * $slice_width}] [expr {$vcc_bus + 0.4}]
tie vcc $vcc_bus
rect m3 [expr {$array_left + 10.0}] [expr {$logic_bus - 0.4}] $right_edge [expr {$logic_bus + 0.4}]
pin vdd_logic m3 [expr {$right_edge - 1.0}] [expr {$logic_bus - 0.4}] $right_edge [expr {$logic_bus + 0.4}]

for {set bit 0} {$bit < 6} {incr bit} {
    set left [expr {$array_left + 2.0 + $bit * $slice_width}]
    set tracks [band [narrow $shifter_nets] [expr {$shifter_base + 6.0}] [expr {$left + 0.2}] [expr {$left + 28.0}]]

    foreach {device offset drain gate} $nmos_slice {
        set name X$device$bit
        set x [expr {$left + $offset}]
        set top [expr {$nmos_y + [micron [param $name w]]}]
        place $name $x $nmos_y
        rect m1 [expr {$x + 0.07}] [expr {$shifter_base - 0.1}] [expr {$x + 0.23}] $nmos_y
        drop [expr {$x + 0.98}] [expr {$nmos_y + 0.5}] [dict get $tracks $drain]
        set contact [gate_contact [expr {$x + 0.34}] $top 1]
        drop [expr {$x + 0.45}] $contact [dict get $tracks $gate]
    }

    foreach {device offset drain gate} $pmos_slice {
        set name X$device$bit
        set x [expr {$left + $offset}]
        set top [expr {$pmos_y + [micron [param $name w]]}]
        place $name $x $pmos_y
        rect m1 [expr {$x + 0.07}] $top [expr {$x + 0.23}] [expr {$supply_low + 0.1}]
        drop [expr {$x + [active_width $name] - 0.15}] [expr {$pmos_y + 0.25}] [dict get $tracks $drain]
        set contact [gate_contact [expr {$x + 0.34}] $pmos_y -1]
        drop [expr {$x + 0.45}] $contact [dict get $tracks $gate]
    }

    # wells and supply rails: vdd_logic for the inverter, vcc for the rest
    rect nwell [expr {$left + 13.38}] [expr {$pmos_y - 0.62}] [expr {$left + 15.75}] [expr {$supply_high + 0.3}]
    rect nwell [expr {$left + 17.78}] [expr {$pmos_y - 0.62}] [expr {$left + 27.95}] [expr {$supply_high + 0.3}]
    rect m1 [expr {$left + 13.6}] $supply_low [expr {$left + 15.55}] $supply_high
    rect m1 [expr {$left + 18.0}] $supply_low [expr {$left + 27.75}] $supply_high
    extra ntap1_tile [expr {$left + 14.1}] [expr {$supply_low + 0.5}]
    foreach offset {18.5 21.5 24.5 26.5} {
        extra ntap1_tile [expr {$left + $offset}] [expr {$supply_low + 0.5}]
    }
    via 1 [expr {$left + 23.0}] [expr {$supply_low + 1.0}]
    vline m2 [expr {$left + 23.0}] [expr {$supply_low + 1.0}] $vcc_bus
    via 2 [expr {$left + 23.0}] $vcc_bus
    via 1 [expr {$left + 15.0}] [expr {$supply_low + 1.0}]
    vline m2 [expr {$left + 15.0}] [expr {$supply_low + 1.0}] $logic_bus
    via 2 [expr {$left + 15.0}] $logic_bus

    # code in from the top edge; steer and dump down over the array to every row's tracks
    set code_x [expr {$left + 16.7}]
    via 3 $code_x [dict get $tracks code]
    vline m4 $code_x [dict get $tracks code] $top_edge
    pin code$bit m4 [expr {$code_x - 0.2}] [expr {$top_edge - 1.0}] [expr {$code_x + 0.2}] $top_edge
    foreach {net offset} {steer 4.0 dump 6.0} {
        set x [expr {$left + $offset}]
        via 3 $x [dict get $tracks $net]
        set lowest [dict get [lindex $switch_tracks 0] $net$bit]
        vline m4 $x $lowest [dict get $tracks $net]
        foreach switches $switch_tracks {
            via 3 $x [dict get $switches $net$bit]
        }
    }
}

# Spine lines: vss, iref and vcc leave at the bottom edge, ref and iout at the top edge, which
# faces the core

foreach net $spine_nets {
    set ys [dict get $spine_y $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net in {vss iref vcc}} {
        set low 0
    }
    if {$net eq "ref"} {
        set high $top_edge
    }
    vline m4 [dict get $spine_x $net] $low $high
}
foreach net {vss iref vcc} {
    set x [dict get $spine_x $net]
    pin $net m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}
set x [dict get $spine_x ref]
pin ref m4 [expr {$x - 0.2}] [expr {$top_edge - 1.0}] [expr {$x + 0.2}] $top_edge
pin iout m4 [expr {$iout_x - 0.5}] [expr {$top_edge - 1.0}] [expr {$iout_x + 0.5}] $top_edge

finish
