set period 5.0
create_clock -name CLK -period $period [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# registers on the delayed clock
# The state, UP, DN and below are clocked from the fifth delay cell, so that they take the
# decision of the same CLK edge. CLK propagates through the delay line, and the timer sees the
# line's delay as those registers' clock latency.
set register_clock_pins [get_pins -of_objects [get_nets clk_register] -filter "direction == input"]
set delayed_registers [get_cells -of_objects $register_clock_pins]
if { [llength $delayed_registers] != 10 } {
  error "expected 10 registers on clk_register, found [llength $delayed_registers]"
}
set direct_registers {}
foreach register [all_registers -edge_triggered] {
  if { [lsearch -exact $delayed_registers $register] < 0 } {
    lappend direct_registers $register
  }
}

# comparator decisions
# Decision for 1 mV after CLK at slow_cold, tdec_1mv_ps = 988.76 in the run
# signoff sim signoff/baker_bridge.toml quantizer --corner slow_cold -j 1
set decision_ns 0.99
set decisions [get_ports {HI LO}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $decisions
set_input_delay -clock CLK -max $decision_ns $decisions
# A decision cannot come before its own clock edge.
set_input_delay -clock CLK -min 0.0 $decisions

# Decisions and the state of the CLK registers are taken by the delayed clock of the same edge,
# so their setup is checked against that edge and their hold against the one before.
set_multicycle_path 0 -setup -from [concat $decisions $direct_registers] -to $delayed_registers

# static and slow inputs
# CAL_EN and CC_PIN are set before RST_N rises and held while the channel runs, and RST_N is
# asserted without a clock and released through the two-register synchroniser. Each keeps a
# bound of one clock from the pin, and none has a hold check.
set static_inputs [get_ports {RST_N CAL_EN CC_PIN[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $static_inputs
set_input_delay -clock CLK 0.0 $static_inputs
set_max_delay $period -ignore_clock_latency -from $static_inputs
set_false_path -hold -from $static_inputs

# outputs
# The loop was planned for an excess delay of at most 0.6 clock, so T, UP, DN and CODE must
# reach the feedback DAC and the capacitor DACs within 3 ns of CLK. The bridge switches and the
# other blocks are held to the same budget. None of them is clocked, so an output may change at
# any time after its edge.
set outputs [all_outputs]
set_load 0.010 $outputs
set_output_delay -clock CLK -max 2.0 $outputs
set_output_delay -clock CLK -min 0.0 $outputs
