current_design sar_sequencer

# CLOCKS
set clk_period 31.25
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# CLKC is CLK gated by converting and clocks the comparator, so it is a
# forwarded clock that rises on the falling CLK edge. Its latency is traced
# through the gate alone (-combinational), because a latency traced through
# the converting register would add the register's clock-to-output.
create_generated_clock -name CLKC -source [get_ports CLK] -combinational -invert [get_ports CLKC]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set chip_inputs    [get_ports {RST_N CAL_EN ALPHA_IN[*] OFFSET_IN[*]}]
set chip_outputs   [get_ports {DOUT[*] DOUT_VALID CAL_DONE ALPHA_OUT[*] OFFSET_OUT[*]}]
set analog_outputs [get_ports {SAMPLE TOPRST UP_M[*] DN_M[*] UP_L[*] DN_L[*]}]
set dac_outputs    [get_ports {SAMPLE UP_M[*] DN_M[*] UP_L[*] DN_L[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $chip_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports DEC]    ;# after the comparator's SR latch

set_load 0.005 $analog_outputs     ;# buf_2 input and a short wire
set_load 0.005 [get_ports CLKC]
set_load 0.010 $chip_outputs       ;# chip logic beside the macro

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# The comparator decides within 5 ns of CLKC's rise, and 0.5 ns is allowed
# for its buf_2 and the buf_1 on DEC. The correction's adder must settle
# before the next rising CLK edge, half a cycle after the strobe.
set_input_delay -clock CLKC -max 5.5 [get_ports DEC]
set_input_delay -clock CLKC -min 0.1 [get_ports DEC]

# The DAC moves on the rising edge and settles in 12 ns from its buffer's
# input, before the strobe on the falling edge. It must hold until the latch
# has decided, 5 ns after the strobe. SAMPLE's move of every bottom plate to
# VCM gets the same 12 ns, which leaves the logic 3.6 ns of the half cycle.
set_output_delay -clock CLKC -max 12.0 $dac_outputs
set_output_delay -clock CLKC -min -5.0 $dac_outputs

# TOPRST opens on a falling edge and must reach its buffer before the rising
# edge on which SAMPLE falls, because the top plates must open first.
set_output_delay {*}$outside -max 0.0 [get_ports TOPRST]
set_output_delay {*}$outside -min 0.0 [get_ports TOPRST]

# The chip's logic takes the words on CLK and keeps half a period for itself.
set_output_delay {*}$outside -max [expr {$clk_period / 2}] $chip_outputs
set_output_delay {*}$outside -min 0.0 $chip_outputs

# The slow inputs are static while the macro converts (CAL_EN, ALPHA_IN,
# OFFSET_IN) or pass the reset synchroniser (RST_N). They keep a bound of one
# period and get no hold check.
set_input_delay {*}$outside 0.0 $chip_inputs
set_max_delay -ignore_clock_latency $clk_period -from $chip_inputs
set_false_path -hold -from $chip_inputs

# CLKC GATE
# OpenSTA infers no gating check where the gated clock leaves through a port,
# so the enable of the gate behind CLKC is checked against CLK at that gate.
# The gate is found from the port through the output buffers.
set gate_pin [get_pins -of_objects [get_nets CLKC] -filter "direction == output"]
while {[llength [set gate_inputs [get_pins -of_objects [get_cells -of_objects $gate_pin] -filter "direction == input"]]] == 1} {
  set gate_pin [get_pins -of_objects [get_nets -of_objects $gate_inputs] -filter "direction == output"]
}
set gate_clock {}
set gate_enable {}
foreach pin $gate_inputs {
  if {[llength [get_property $pin clocks]]} { lappend gate_clock $pin } else { lappend gate_enable $pin }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
  error "CLKC is not one gate of CLK and one enable"
}

# The enable changes on the rising edge and must settle while CLK is high. A
# data check counts from the last clock edge, so the multicycles move setup to
# the falling edge that follows and hold to the rising edge that launches.
# Both clock edges are checked, and the one that does not apply to the gate's
# sense lies half a period away and never binds.
set_data_check -from $gate_clock -to $gate_enable -setup 0.0
set_data_check -from $gate_clock -to $gate_enable -hold 0.0
set_multicycle_path 1 -setup -through $gate_enable
set_multicycle_path -1 -hold -through $gate_enable
