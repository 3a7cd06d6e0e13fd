# lna_load layout; arguments: netlist, folder of kit cells, GDS to write

source [file join [file dirname [info script]] draw.tcl]

begin lna_load

set width 140.0
set height 142.0

# Substrate ring

tapline 0 0 $width 2.0
tapline 0 [expr {$height - 2.0}] $width $height
tapline 0 2.0 2.0 [expr {$height - 2.0}]
tapline [expr {$width - 2.0}] 2.0 $width [expr {$height - 2.0}]

# Collector node
# CM and CBAND stand 0.7 um apart with RDEQ's foot beside CM, so in is two short TopMetal1
# bars. Every fF here detunes the tank, so the bars are kept narrow and off the Metal5 plates.

set deq_x 3.0
set deq_y 17.0
place XRDEQ $deq_x $deq_y
rect m1 [expr {$deq_x + 0.02}] 14.2 [expr {$deq_x + 1.98}] [expr {$deq_y - 0.03}]
stack 1 6 [expr {$deq_x + 0.1}] 14.4 [expr {$deq_x + 1.9}] 16.2

set cm_x 7.0
set cm_y 12.0
set cm_size [micron [param XCM w]]
place XCM $cm_x $cm_y
set band_size [micron [param XCBAND w]]
set band_x [expr {$cm_x + $cm_size + 1.9}]
set band_y 12.0
place XCBAND $band_x $band_y

rect m6 0 14.05 [expr {$cm_x + 1.0}] 16.55
rect m6 [expr {$cm_x + $cm_size - 0.5}] 18.0 [expr {$band_x + 0.5}] 19.7
pin in m6 0 14.05 2.5 16.55

# Band switch
# Drains leave at the top and sources at the bottom, so no band_drain metal lies over the gates
# or the sources. The gates are joined by a poly bar under the sources. CBAND sits over the
# middle of the drain bar, which halves the bar's resistance.

set switch_w [micron [param XMBAND w]]
set fingers [param XMBAND ng]
set pitch 0.83
set finger_w [expr {$switch_w / $fingers}]
set switch_x [expr {$band_x + $band_size / 2.0 - ($fingers * $pitch + 0.3) / 2.0}]
set switch_y 4.0
set drain_low [expr {$switch_y + $finger_w + 0.4}]
place XMBAND $switch_x $switch_y
for {set strip 0} {$strip <= $fingers} {incr strip} {
    set x [expr {$switch_x + 0.07 + $strip * $pitch}]
    if {$strip % 2} {
        rect m1 $x [expr {$drain_low - 0.5}] [expr {$x + 0.16}] $drain_low
        rect via1 [expr {$x - 0.065}] $drain_low [expr {$x + 0.225}] [expr {$drain_low + 0.5}]
    } else {
        rect m1 $x 1.9 [expr {$x + 0.16}] [expr {$switch_y + 0.05}]
    }
}
set drain_left [expr {$switch_x + 0.07 + $pitch - 0.065}]
set drain_right [expr {$switch_x + 0.07 + ($fingers - 1) * $pitch + 0.225}]
stack 2 3 $drain_left $drain_low $drain_right [expr {$drain_low + 1.0}]
netlabel band_drain m3 $drain_left $drain_low $drain_right [expr {$drain_low + 1.0}]
set neck [expr {$band_x + $band_size / 2.0}]
stack 3 5 [expr {$neck - 2.0}] $drain_low [expr {$neck + 2.0}] [expr {$drain_low + 1.0}]
rect m5 [expr {$neck - 2.0}] $drain_low [expr {$neck + 2.0}] [expr {$band_y - 0.6}]

set gate_low [expr {$switch_y - 0.78}]
set gate_x [expr {$switch_x + $fingers * $pitch + 1.1}]
rect poly [expr {$switch_x + 0.34}] $gate_low [expr {$gate_x + 0.4}] [expr {$switch_y - 0.18}]
rect pc $gate_x [expr {$gate_low + 0.15}] [expr {$gate_x + 0.35}] [expr {$gate_low + 0.45}]
stack 1 3 $gate_x $gate_low [expr {$gate_x + 0.35}] [expr {$gate_low + 0.6}]
rect m3 $gate_x [expr {$gate_low + 0.1}] 73.2 [expr {$gate_low + 0.5}]
netlabel band_gate m3 $gate_x [expr {$gate_low + 0.1}] 73.2 [expr {$gate_low + 0.5}]

# Output
# CM's bottom plate rises to a TopMetal2 strip 5 um clear of the in plate, with RSHUNT at its far end

set out_low 31.0
rect m5 [expr {$cm_x - 0.6}] [expr {$cm_y + $cm_size + 0.6}] [expr {$cm_x + 2.4}] [expr {$out_low + 4.0}]
rect m5 [expr {$cm_x - 0.6}] $out_low [expr {$cm_x + $cm_size + 0.6}] [expr {$out_low + 4.0}]
stack 5 7 [expr {$cm_x + 1.0}] [expr {$out_low + 0.3}] [expr {$cm_x + $cm_size - 1.0}] [expr {$out_low + 3.7}]
pin out m7 [expr {$cm_x + 0.5}] $out_low $width [expr {$out_low + 4.0}]

# TopVia2 needs a landing of about 2 um, wider than the resistor's head
set shunt_x 128.0
set shunt_y 14.0
place XRSHUNT $shunt_x $shunt_y
lassign [head_top XRSHUNT $shunt_x $shunt_y] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 $out_low
rect m1 [expr {$x1 - 0.4}] $out_low [expr {$x2 + 0.4}] [expr {$out_low + 3.7}]
stack 1 7 [expr {$x1 - 0.3}] [expr {$out_low + 0.3}] [expr {$x2 + 0.3}] [expr {$out_low + 3.7}]
lassign [head_bottom XRSHUNT $shunt_x $shunt_y] x1 y1 x2 y2
rect m1 $x1 1.9 $x2 $y2

# Bias resistors: RBIASLOW and RBIAS side by side, both heads at the foot

set bias_y 40.0
set low_x 16.0
set high_x 26.0
set last_stripe [expr {[param XRBIAS b] * 0.68}]
place XRBIASLOW $low_x $bias_y
place XRBIAS $high_x $bias_y
set head_high [expr {$bias_y - 0.13}]

# band_drain: RBIASLOW's last head and RBIAS's first, down to CBAND's bottom plate
set tap_x [expr {$band_x + 1.8}]
rect m1 [expr {$low_x + $last_stripe + 0.02}] 39.0 [expr {$high_x + 0.48}] $head_high
rect via1 $tap_x 39.0 [expr {$tap_x + 0.3}] 39.6
rect m2 $tap_x [expr {$band_y + $band_size + 2.0}] [expr {$tap_x + 0.3}] 39.6
rect m5 [expr {$tap_x - 0.3}] [expr {$band_y + $band_size + 0.6}] [expr {$tap_x + 0.6}] [expr {$band_y + $band_size + 2.9}]
stack 2 5 $tap_x [expr {$band_y + $band_size + 2.0}] [expr {$tap_x + 0.3}] [expr {$band_y + $band_size + 2.6}]

# vss: RBIASLOW's first head across RDEQ to the left ring
rect m1 1.0 39.0 [expr {$low_x + 0.48}] $head_high

# band_bar: RBIAS's last head over to the level shifter on Metal3
set bias_end [expr {$high_x + $last_stripe}]
rect m1 [expr {$bias_end + 0.02}] 35.0 [expr {$bias_end + 0.48}] $head_high
stack 1 3 [expr {$bias_end + 0.02}] 35.0 [expr {$bias_end + 0.48}] 35.8
rect m3 [expr {$bias_end + 0.02}] 35.0 67.9 35.8
stack 2 3 67.6 35.0 67.9 35.8
rect m2 67.6 11.0 67.9 35.8
rect via1 67.6 11.0 67.9 11.3

# Level shifter: NMOS on the ring, PMOS above in two wells (vdd_logic and vcc)

place XMINVN 66.0 4.0
place XMPULL 69.0 4.0
place XMPULLBAR 72.0 4.0
place XMINVP 66.0 14.0
place XMHOLD 73.0 14.0
place XMHOLDBAR 73.0 17.0
foreach x {66.0 69.0 72.0} {
    rect m1 [expr {$x + 0.07}] 1.9 [expr {$x + 0.23}] 4.05
}

# Gate contacts
proc gate_contact {x1 y1 x2 y2 px1 py1 px2 py2} {
    rect poly $px1 $py1 $px2 $py2
    rect pc $x1 $y1 $x2 $y2
}
gate_contact 66.34 5.4 66.64 5.7     66.34 5.15 66.79 5.8
gate_contact 69.415 8.4 69.715 8.7   69.34 8.15 69.79 8.8
gate_contact 72.415 8.4 72.715 8.7   72.34 8.15 72.79 8.8
gate_contact 66.34 13.3 66.64 13.6   66.34 13.2 66.79 13.85
gate_contact 74.19 13.3 74.49 13.6   74.04 13.2 74.64 13.85
gate_contact 74.19 16.3 74.49 16.6   74.04 16.2 74.64 16.85

# band: MINVN and MINVP gates on Metal1, MPULL's over Metal2, pin at the bottom edge
rect m1 66.34 5.4 66.64 13.6
rect via1 66.34 9.5 66.64 9.8
rect m2 66.34 9.5 69.715 9.8
rect m1 69.415 8.4 69.715 9.8
rect via1 69.415 9.5 69.715 9.8
rect m2 66.34 0 66.64 9.8
pin band m2 66.34 0 66.64 2.0

# band_bar: inverter drains, MPULLBAR's gate
rect m1 66.9 4.0 67.2 18.0
rect m1 66.9 11.0 72.715 11.3
netlabel band_bar m1 66.9 11.0 72.715 11.3
rect m1 72.415 8.4 72.715 11.3

# shift_bar: MPULL's drain, MHOLD's drain, MHOLDBAR's gate
rect m1 69.9 4.0 70.2 10.3
rect via1 69.9 10.0 70.2 10.3
rect m2 69.9 10.0 70.2 12.3
rect m2 69.9 12.0 75.75 12.3
netlabel shift_bar m2 69.9 12.0 75.75 12.3
rect via1 75.45 12.0 75.75 12.3
rect m1 75.45 12.0 75.75 14.5
rect m1 75.45 14.5 75.61 15.3
rect m1 74.19 15.0 75.61 15.3
rect m1 74.19 15.0 74.49 16.6

# band_gate: MPULLBAR's drain, MHOLDBAR's drain, MHOLD's gate and the switch
rect m1 72.9 $gate_low 73.2 13.6
stack 1 3 72.9 $gate_low 73.2 [expr {$gate_low + 0.6}]
rect m1 72.3 13.3 74.49 13.6
rect m1 72.3 13.3 72.6 18.9
rect m1 72.3 18.6 75.61 18.9
rect m1 75.45 17.0 75.61 18.9

# vdd_logic well, its tie and the inverter's source; pin on Metal5 at the bottom edge
rect nwell 65.38 13.38 67.75 21.0
extra ntap1_tile 66.0 19.6
rect m1 66.07 18.0 66.23 19.7
stack 1 5 66.1 19.65 66.9 20.55
rect m5 63.0 19.65 66.9 20.55
rect m5 63.0 0 65.0 20.55
pin vdd_logic m5 63.0 0 65.0 2.0

# vcc well and its tie; the pull-ups' sources
rect nwell 72.38 13.38 78.5 18.12
extra ntap1_tile 77.0 15.3
rect m1 73.07 14.0 73.37 17.5
rect via1 73.07 15.6 73.37 15.9
rect m2 73.07 15.6 77.9 15.9
stack 1 5 77.1 15.35 77.9 16.25
rect m5 77.0 15.35 79.0 59.9

# Supply feed: RFEED from the vcc bar up to the decap strap

set feed_x 112.0
set feed_y 57.0
place XRFEED $feed_x $feed_y
lassign [head_bottom XRFEED $feed_x $feed_y] x1 y1 x2 y2
rect m1 $x1 55.5 $x2 $y2
stack 1 5 [expr {$x1 + 0.08}] 55.6 [expr {$x2 - 0.08}] [expr {$y2 - 0.03}]
rect m5 77.0 55.0 $width 59.9
pin vcc m5 [expr {$width - 2.0}] 55.0 $width 59.9
lassign [head_top XRFEED $feed_x $feed_y] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 75.5
stack 1 7 [expr {$x1 + 0.08}] [expr {$y1 + 0.03}] [expr {$x2 - 0.08}] 75.4
rect m7 $x1 $y1 $x2 79.0

# The plates stand 1.7 um apart for the 1.64 um TopMetal1 space (TM1.b)
set decap_size [micron [param XCFEED w]]
set decap_pitch [expr {$decap_size + 1.7}]
set decap_x 14.0
set decap_y 78.0
for {set index 0} {$index < [param XCFEED m]} {incr index} {
    plate feed [cellof XCFEED] XCFEED_[expr {$index + 1}] [expr {$decap_x + $index * $decap_pitch}] $decap_y $decap_size
}
lappend placed XCFEED
set decap_right [expr {$decap_x + [param XCFEED m] * $decap_pitch - 1.7}]
set decap_top [expr {$decap_y + $decap_size}]
strap feed [expr {$decap_x + 0.5}] [expr {$decap_y + 0.5}] [expr {$decap_right - 0.5}] [expr {$decap_top - 0.5}] h

# Decap bottom plates as one Metal5 sheet, on to the top ring
rect m5 [expr {$decap_x - 0.6}] [expr {$decap_y - 0.6}] [expr {$decap_right + 0.6}] $height
stack 1 5 [expr {$decap_x - 0.6}] [expr {$height - 1.8}] [expr {$decap_right + 0.6}] [expr {$height - 0.2}]

# RDEQ's upper head and the feed pin on TopMetal2
set deq_top [expr {$deq_y + [res_length XRDEQ]}]
rect m1 [expr {$deq_x + 0.02}] [expr {$deq_top + 0.03}] [expr {$deq_x + 1.98}] [expr {$deq_top + 0.5}]
rect m1 [expr {$deq_x - 0.4}] [expr {$deq_top + 0.5}] [expr {$deq_x + 2.4}] [expr {$deq_top + 3.5}]
stack 1 7 [expr {$deq_x - 0.3}] [expr {$deq_top + 0.6}] [expr {$deq_x + 2.3}] [expr {$deq_top + 3.4}]
rect m7 [expr {$deq_x - 0.3}] [expr {$deq_top + 0.6}] [expr {$deq_x + 2.3}] [expr {max($deq_top + 3.4, $decap_top - 0.5)}]
rect m7 0 [expr {$decap_top - 6.0}] [expr {$decap_x + 1.0}] [expr {$decap_top - 0.5}]
pin feed m7 0 [expr {$decap_top - 6.0}] 3.0 [expr {$decap_top - 0.5}]

# Ground pin on the left ring
stack 1 5 0.2 44.0 1.8 64.0
pin vss m5 0 44.0 2.0 64.0

finish
