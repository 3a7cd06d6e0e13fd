# rf_esd layout; arguments: netlist, folder of kit cells, GDS to write

source [file join [file dirname [info script]] draw.tcl]

begin rf_esd

# Clamps side by side, each with its PAD strip (Metal2) on the left
set clamp_vss 0.0
set clamp_vdd 16.0
place XDVSS $clamp_vss 0
place XDVDD $clamp_vdd 0

# The pad is TopMetal2 alone, the smallest stack the pad rules allow, so its capacitance to
# substrate is set by the 11 um of oxide under TopMetal2. It stands 11.2 um clear of the clamps'
# active area (Pad.d1R), no TopVia2 lies under its opening (Pad.kR), and its TopMetal2 exit is
# 7 um long (Pad.fR_TM2).
set pad_x [expr {($clamp_vss + $clamp_vdd + 9.72) / 2.0}]
set pad_y 87.5
extra pad $pad_x $pad_y

# Pad net: Metal3 over each PAD strip, up to a bar stacked to TopMetal2 that meets the pad
set bar_low 40.0
set bar_high 44.5
foreach x [list $clamp_vss $clamp_vdd] {
    set x1 [expr {$x - 2.0}]
    set x2 [expr {$x + 1.4}]
    rect via2 [expr {$x1 + 0.3}] 8.1 [expr {$x2 - 0.3}] 29.0
    rect m3 $x1 7.8 $x2 $bar_high
}
set bar_left [expr {$clamp_vss - 2.0}]
set bar_right [expr {$clamp_vdd + 1.4}]
rect m3 $bar_left $bar_low $bar_right $bar_high
stack 3 7 [expr {$bar_left + 0.6}] [expr {$bar_low + 0.6}] [expr {$bar_right - 0.6}] [expr {$bar_high - 0.6}]
rect m4 $bar_left $bar_low $bar_right $bar_high
rect m5 $bar_left $bar_low $bar_right $bar_high
rect m7 $bar_left $bar_low $bar_right [expr {$pad_y - 39.0}]
pin pad m7 [expr {$pad_x - 25.0}] [expr {$pad_y - 25.0}] [expr {$pad_x + 25.0}] [expr {$pad_y + 25.0}]

# vcc: the vss clamp's Metal1 top strip and the vdd clamp's right Metal2 strip, joined on Metal2
set rail_low 37.4
set rail_high 39.4
rect via1 [expr {$clamp_vss + 0.4}] 35.9 [expr {$clamp_vss + 9.3}] 36.85
rect m2 [expr {$clamp_vss + 0.3}] 35.8 [expr {$clamp_vss + 9.4}] $rail_high
rect m2 [expr {$clamp_vdd + 7.34}] 33.0 [expr {$clamp_vdd + 10.94}] $rail_high
rect m2 [expr {$clamp_vss + 0.3}] $rail_low 32.0 $rail_high
stack 2 5 29.0 [expr {$rail_low + 0.2}] 31.8 [expr {$rail_high - 0.2}]
rect m3 29.0 $rail_low 32.0 $rail_high
rect m4 29.0 $rail_low 32.0 $rail_high
pin vcc m5 29.0 $rail_low 32.0 $rail_high

# vss: the vss clamp's right Metal2 strip and the vdd clamp's Metal1 bottom strip, on a bar below
set foot_low -6.0
set foot_high -2.0
rect m2 [expr {$clamp_vss + 7.38}] $foot_low [expr {$clamp_vss + 10.98}] 4.0
rect via1 [expr {$clamp_vdd + 0.4}] 0.2 [expr {$clamp_vdd + 9.3}] 1.15
rect m2 [expr {$clamp_vdd + 0.3}] $foot_low [expr {$clamp_vdd + 9.4}] 1.35
rect m2 [expr {$clamp_vss + 7.38}] $foot_low 32.0 $foot_high
stack 2 5 [expr {$clamp_vss + 7.6}] [expr {$foot_low + 0.2}] 31.8 [expr {$foot_high - 0.2}]
rect m3 [expr {$clamp_vss + 7.38}] $foot_low 32.0 $foot_high
rect m4 [expr {$clamp_vss + 7.38}] $foot_low 32.0 $foot_high
pin vss m5 [expr {$clamp_vss + 7.38}] $foot_low 32.0 $foot_high

finish
