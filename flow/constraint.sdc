# ------------------------------------------------------------------------------
# constraint.sdc    access sequencer timing on the 1.8 V digital rail
# ------------------------------------------------------------------------------
# Times in ns and loads in pF, the units of the kit's Liberty.

current_design seq

set period      25.0
set reset_port  [get_ports {pins_in[22]}]
set clock_port  [get_ports {pins_in[23]}]

set access_ports {}
for {set bit 0} {$bit < 22} {incr bit} {
    lappend access_ports [get_ports "pins_in\[$bit\]"]
}

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# The phases change on both edges, so a path from a rising to a falling edge
# has 12.5 ns.

create_clock -name clk -period $period $clock_port

# ------------------------------------------------------------------------------
# Bench drivers
# ------------------------------------------------------------------------------
# Every input is driven through 1 kohm with 1 ns edges. The 1 kohm adds a few
# ps into a buffer's input, so only the edge is given. With set_drive the timer
# would replace the edge by the resistor's own RC.

set_input_transition 1.0 [all_inputs]

# ------------------------------------------------------------------------------
# Access inputs
# ------------------------------------------------------------------------------
# WE, A and D change 10 ns after a rising edge, 90 ns ahead of the capture
# that reads them. CS rises 15 ns after a rising edge, within the half-tick
# before its capture, because an idle sequencer starts on the first rising
# edge that sees it. The maximum adds the 1 ns edge to the CS case.

set_input_delay -clock clk -max 16.0 $access_ports
set_input_delay -clock clk -min 10.0 $access_ports

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# RST_N is released 5 ns after a rising edge, 7.5 ns ahead of the falling edge
# that the falling-edge flops recover to.

set_input_delay -clock clk -max 6.0 $reset_port
set_input_delay -clock clk -min 5.0 $reset_port

# Reset gates the outputs directly. It asserts them to 0 at any time, and at
# its release the cleared flops already hold them at 0, so no clocked check
# applies from RST_N to an output.
set_false_path -from $reset_port -to [all_outputs]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Each output drives two inv_1 output cells (2.3 fF each) and their wiring.
# Every phase must settle within 4 ns of the edge that launches it, rising or
# falling, so the output delay stands against both edges.

set output_settle 4.0

set_load 0.010 [all_outputs]
set_output_delay -clock clk -max [expr {$period / 2 - $output_settle}] [all_outputs]
set_output_delay -clock clk -max [expr {$period / 2 - $output_settle}] -clock_fall -add_delay [all_outputs]
set_output_delay -clock clk -min 0.0 -add_delay [all_outputs]
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
