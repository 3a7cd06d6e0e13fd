# trim_sar at 10 MHz
current_design trim_sar

# Clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Strobe gate lookup
# Synthesis names the gate that makes strobe = ~clk & busy, so we find it from the port by
# walking back past the port buffer.
proc driver_pin {pin} {
    return [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
}

proc is_buffer {pin} {
    return [get_property [get_lib_cells -of_objects [get_cells -of_objects $pin]] is_buffer]
}

proc strobe_gate {} {
    set pin [get_pins -of_objects [get_nets strobe] -filter "direction == output"]
    while {[is_buffer $pin]} {
        set pin [driver_pin [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]]
    }
    return [get_cells -of_objects $pin]
}

# Edge of clk as it arrives at pin, walking back through the tree to the port
proc clock_sense {pin} {
    set sense rise
    while {[set driver [driver_pin $pin]] ne ""} {
        set cell [get_lib_cells -of_objects [get_cells -of_objects $driver]]
        if {[get_property $cell is_inverter]} {
            set sense [expr {$sense eq "rise" ? "fall" : "rise"}]
        } elseif {![get_property $cell is_buffer]} {
            error "clock_sense: [get_full_name $driver] is neither a buffer nor an inverter"
        }
        set pin [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
    }
    return $sense
}

set strobe_gate [strobe_gate]
set strobe_clock_pin ""
set strobe_enable_pin ""
foreach pin [get_pins -of_objects $strobe_gate -filter "direction == input"] {
    if {[get_property $pin clocks] ne ""} {
        set strobe_clock_pin $pin
    } else {
        set strobe_enable_pin $pin
    }
}
if {$strobe_clock_pin eq "" || $strobe_enable_pin eq ""} {
    error "strobe gate [get_full_name $strobe_gate] has no clock and enable input pair"
}

# Latch strobe
create_generated_clock -name strobe -source [get_ports clk] -master_clock clk \
    -divide_by 1 -invert -combinational \
    [get_pins -of_objects $strobe_gate -filter "direction == output"]

# Strobe gating check
# OpenSTA infers no clock gating check here because strobe clocks nothing inside the block.
# These data checks stand in for it: busy must settle while clk is high, after the rising
# edge has closed the gate and before the falling edge opens it, or the latch sees a glitch.
if {[clock_sense $strobe_clock_pin] eq "rise"} {
    set closing -rise_from
    set opening -fall_from
} else {
    set closing -fall_from
    set opening -rise_from
}
set_data_check $closing $strobe_clock_pin -to $strobe_enable_pin -hold 0.0
set_data_check $opening $strobe_clock_pin -to $strobe_enable_pin -setup 0.0
# OpenSTA times data checks as zero-cycle paths. These two move setup to the next opening
# edge and hold to the closing edge that launched busy.
set_multicycle_path -setup 1 -through $strobe_enable_pin
set_multicycle_path -hold -1 -through $strobe_enable_pin

# Board side
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Inputs
# The latch fires on the falling edge of clk and decides within 10 ns, and comp holds until
# the next decision, so comp is timed from the falling edge.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports comp]
set_input_delay -clock clk -max 20.0 [get_ports {enable rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {enable rst_n}]

# Outputs
# The DAC needs 40 ns to settle before the latch decides on the falling edge.
set_output_delay -clock clk -clock_fall -max 40.0 [get_ports {code[*] done}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {code[*] done}]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
