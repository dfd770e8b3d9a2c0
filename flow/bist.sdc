set clk_period 10.0

create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# ports sorted by what drives or reads them
set tester_inputs {}
set macro_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[string match mem_q* [get_full_name $port]]} {
    lappend macro_inputs $port
  } else {
    lappend tester_inputs $port
  }
}
set macro_outputs {}
set status_outputs {}
foreach port [all_outputs] {
  if {[string match mem_* [get_full_name $port]]} {
    lappend macro_outputs $port
  } else {
    lappend status_outputs $port
  }
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The tester drives every input on the falling edge, as the benches drive the
# macro, so paths into rising-edge registers get half a cycle.
set_input_delay -clock clk -clock_fall -max 1.0 $tester_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $tester_inputs

# Q is valid at most 5 ns after the rising edge (the read access limit) and is
# taken to change at the edge itself at the earliest.
set_input_delay -clock clk -max 5.0 $macro_inputs
set_input_delay -clock clk -min 0.0 $macro_inputs

# mem_* leave on the falling edge and must meet the macro's 1 ns setup to the
# next rising edge, a half-cycle path.
set_output_delay -clock clk -max 1.0 $macro_outputs
set_output_delay -clock clk -min 0.0 $macro_outputs

# status strobed by the tester 1 ns ahead of the rising edge
set_output_delay -clock clk -max 1.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
