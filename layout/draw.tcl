# Drawing procedures shared by every cell's Magic script, all lengths in um.
# A cell script sources this file with its arguments: netlist, folder of kit cells, GDS to write.
# It reads the schematic's device cards, places the kit's cells that layout/pcells.py wrote, and
# draws rectangles, via stacks, substrate ties and pins. It routes nothing on its own.

set netlist [lindex $argv end-2]
set cells [lindex $argv end-1]
set output [lindex $argv end]

# Netlist

proc micron {text} {
    set text [string tolower $text]
    if {[string index $text end] eq "u"} {
        set value [string range $text 0 end-1]
    } else {
        set value [expr {$text * 1e6}]
    }
    # Draw on the 5 nm grid; a 2.816 um unit becomes 2.815 um
    return [expr {round($value / 0.005) * 0.005}]
}

proc tag {value} {
    return [string map {. p} [format %g $value]]
}

set devices [dict create]
set order {}
set handle [open $netlist]
foreach line [split [read $handle] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^x} [lindex $words 0]]} continue
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    set name [lindex $words 0]
    dict set devices $name [dict create model $model nodes [lrange $nodes 0 end-1] params $params]
    lappend order $name
}
close $handle

proc device {name key} {
    return [dict get $::devices $name $key]
}

proc param {name key} {
    return [dict get $::devices $name params $key]
}

proc node {name index} {
    return [lindex [device $name nodes] $index]
}

# The kit's MOS models and the PCell that draws each; layout/pcells.py uses the same names
set mos_pcell [dict create sg13_lv_nmos nmos sg13_lv_pmos pmos sg13_hv_nmos nmosHV sg13_hv_pmos pmosHV]

proc cellof {name} {
    set model [device $name model]
    if {$model eq "npn13G2"} {
        return "npn13G2_nx[param $name nx]"
    }
    if {$model in {diodevdd_2kv diodevss_2kv}} {
        return $model
    }
    if {[dict exists $::mos_pcell $model]} {
        set ng [expr {[dict exists [device $name params] ng] ? [param $name ng] : 1}]
        return "[dict get $::mos_pcell $model]_w[tag [micron [param $name w]]]_l[tag [micron [param $name l]]]_ng$ng"
    }
    set prefix [expr {$model eq "cap_cmim" ? "cmim" : $model}]
    return "${prefix}_w[tag [micron [param $name w]]]_l[tag [micron [param $name l]]]"
}

proc matching {pattern} {
    set found {}
    foreach name $::order {
        if {[regexp -nocase "^${pattern}\$" $name]} {
            lappend found $name
        }
    }
    return [lsort -dictionary $found]
}

# Drawing helpers, all in um

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# A via stack between metal levels low and high (1 to 7, 6 and 7 being TopMetal1 and 2)
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
        if {$level == 5} {
            # Magic leaves 0.37 um of TopMetal1 around TopVia1; the deck asks 0.42 (TV1.d)
            rect m6 [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}]
        }
    }
}

# TopMetal2 over decap plates: stripes no wider than 20 um with 5.5 um gaps, because the deck
# asks for slits in TopMetal2 wider than 30 um (Slt.c) and 5 um beside wide lines (TM2.bR)
set plates [dict create]
proc plate {group cell name x y size} {
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    identify $name
    dict lappend ::plates $group [list [expr {$x + 1.5}] [expr {$y + 1.5}] [expr {$x + $size - 1.5}] [expr {$y + $size - 1.5}]]
}

proc strap {group x1 y1 x2 y2 direction} {
    set span [expr {$direction eq "h" ? $y2 - $y1 : $x2 - $x1}]
    set count [expr {int(ceil(($span + 5.5) / 25.5))}]
    set stripe [expr {($span - ($count - 1) * 5.5) / $count}]
    for {set index 0} {$index < $count} {incr index} {
        set low [expr {($direction eq "h" ? $y1 : $x1) + $index * ($stripe + 5.5)}]
        set high [expr {$low + $stripe}]
        set box [expr {$direction eq "h" ? [list $x1 $low $x2 $high] : [list $low $y1 $high $y2]}]
        rect m7 {*}$box
        foreach area [dict get $::plates $group] {
            lassign $area px1 py1 px2 py2
            set vx1 [expr {max($px1, [lindex $box 0] + 0.5)}]
            set vy1 [expr {max($py1, [lindex $box 1] + 0.5)}]
            set vx2 [expr {min($px2, [lindex $box 2] - 0.5)}]
            set vy2 [expr {min($py2, [lindex $box 3] - 0.5)}]
            if {$vx2 - $vx1 >= 2.0 && $vy2 - $vy1 >= 2.0} {
                rect via6 $vx1 $vy1 $vx2 $vy2
            }
        }
    }
}

# A device placed whole, or one unit of a device with m units (unit 1 to m); rotation in degrees
set placed {}
proc place {name x y {rotation 0}} {
    getcell [cellof $name] child 0 0 parent [format %.3f $x] [format %.3f $y]
    if {$rotation} {
        rotate $rotation
    }
    identify $name
    lappend ::placed $name
}

proc unit {name index x y {rotation 0}} {
    getcell [cellof $name] child 0 0 parent [format %.3f $x] [format %.3f $y]
    if {$rotation} {
        rotate $rotation
    }
    identify ${name}_u$index
    dict lappend ::units $name $index
}
set units [dict create]

# A kit cell that is not in the netlist, such as a pad or a dummy
set extracount 0
proc extra {cell x y {rotation 0}} {
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    if {$rotation} {
        rotate $rotation
    }
    identify ${cell}_[incr ::extracount]
}

set tilecount 0
proc tap {x y} {
    getcell ptap1_tile child 0 0 parent [format %.3f [expr {$x - 0.5}]] [format %.3f [expr {$y - 0.5}]]
    identify tap[incr ::tilecount]
}

# Substrate ties along an M1 strip of width 2, every pitch um
proc tapline {x1 y1 x2 y2 {pitch 8.0}} {
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set count [expr {max(1, int(($x2 - $x1 - 2.0) / $pitch))}]
        set step [expr {($x2 - $x1 - 2.0) / $count}]
        for {set index 0} {$index <= $count} {incr index} {
            tap [expr {$x1 + 1.0 + $index * $step}] [expr {($y1 + $y2) / 2.0}]
        }
    } else {
        set count [expr {max(1, int(($y2 - $y1 - 2.0) / $pitch))}]
        set step [expr {($y2 - $y1 - 2.0) / $count}]
        for {set index 0} {$index <= $count} {incr index} {
            tap [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 1.0 + $index * $step}]
        }
    }
}

set portcount 0
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 1 0 0 0 c $layer
    port make [incr ::portcount]
}

proc netlabel {name layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
}

# Geometry of the kit cells

proc npn_span {name} {
    return [expr {1.85 * ([param $name nx] - 1)}]
}

proc res_length {name} {
    return [micron [param $name l]]
}

proc res_width {name} {
    return [micron [param $name w]]
}

# Heads of an rppd placed at x y: M1 boxes of the first (top) and second (bottom) pin
proc head_top {name x y} {
    set w [res_width $name]
    set l [res_length $name]
    set inset [expr {[device $name model] eq "rsil" ? 0.07 : 0.13}]
    return [list [expr {$x + 0.02}] [expr {$y + $l + $inset}] [expr {$x + $w - 0.02}] [expr {$y + $l + $inset + 0.3}]]
}

proc head_bottom {name x y} {
    set w [res_width $name]
    set inset [expr {[device $name model] eq "rsil" ? 0.07 : 0.13}]
    return [list [expr {$x + 0.02}] [expr {$y - $inset - 0.3}] [expr {$x + $w - 0.02}] [expr {$y - $inset}]]
}

# Start: the kit's cells read as they are, and the cell opened
proc begin {cell} {
    gds readonly true
    foreach file [glob -directory $::cells *.gds] {
        gds read $file
    }
    load $cell -silent
    select top cell
    snap internal
}

# Finish: every device of the netlist placed, whole or as all of its m units, then the GDS
proc finish {} {
    foreach name $::order {
        if {[lsearch -exact $::placed $name] >= 0} continue
        set count [expr {[dict exists [device $name params] m] ? [param $name m] : 1}]
        set drawn [expr {[dict exists $::units $name] ? [lsort -integer -unique [dict get $::units $name]] : {}}]
        set wanted {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend wanted $index
        }
        if {$drawn ne $wanted} {
            error "$name is in the netlist but not placed ([llength $drawn] of $count units)"
        }
    }
    gds write $::output
    quit -noprompt
}
