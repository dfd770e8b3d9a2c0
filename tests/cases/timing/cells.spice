* The cells of bench setup_hold_code
* column, extracted by Magic
.subckt column bl blb
.ends
* bitcell, extracted by Magic
.subckt bitcell bl blb
.ends
* input_latch
.subckt input_latch d open q vdd vss
.ends
* timing_control
.subckt timing_control clk
.ends
