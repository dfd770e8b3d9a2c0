* alder-margin margin scan: march controller through d_cosim, code 7 loaded, down to code 0
.include $ROOT/spice/column.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/delay_line.spice
.include $ROOT/spice/sram16x16.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vh={vdd/2}

* supplies, the macro alone on vdd
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock, 10 ns at 50% duty, low first
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclkdrv clk clk_src vdrv 0 sg13g2_buf_4

* reset pulse ends before the rising edge at 25 ns, which loads code 7; start follows at 35 ns
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 17n 0 17.05n {vdd})
vload load_src 0 pwl(0 0 20n 0 20.05n {vdd})
vstart start_src 0 pwl(0 0 30n 0 30.05n {vdd})

* bridges
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p
aclkin [clk rst_src 0 vdrv load_src start_src] [clk_d rst_d low high load_d start_d] to_logic
aqin [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] to_logic

* controller: system port idle, code 7 loaded once, then start, floor 0
* d_cosim maps the ports of bist in declaration order, inputs then outputs, each bus MSB first.
* Its output delay stays above the 200 ps maximum step: a shorter one makes d_cosim cut the
* step back to the output time, which the Icarus shim can miss and then stops on time reversal.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bist.vvp"] delay=500p queue_size=256
abist [clk_d rst_d low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high high load_d start_d low low low
+ q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [en_d we_d a3_d a2_d a1_d a0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ code2_d code1_d code0_d
+ busy_d done_d pass_valid_d pass_code2_d pass_code1_d pass_code0_d
+ passed3_d passed2_d passed1_d passed0_d
+ fail_valid_d fail_addr3_d fail_addr2_d fail_addr1_d fail_addr0_d fail_code2_d fail_code1_d fail_code0_d
+ err9_d err8_d err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d error1_d error0_d] controller

* macro inputs through kit buffers
aport [en_d we_d a3_d a2_d a1_d a0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d code2_d code1_d code0_d]
+ [en_src we_src a3_src a2_src a1_src a0_src
+ d15_src d14_src d13_src d12_src d11_src d10_src d9_src d8_src d7_src d6_src d5_src d4_src d3_src d2_src d1_src d0_src
+ code2_src code1_src code0_src] to_analog
xendrv en en_src vdrv 0 sg13g2_buf_2
xwedrv we we_src vdrv 0 sg13g2_buf_2
xa0drv a0 a0_src vdrv 0 sg13g2_buf_2
xa1drv a1 a1_src vdrv 0 sg13g2_buf_2
xa2drv a2 a2_src vdrv 0 sg13g2_buf_2
xa3drv a3 a3_src vdrv 0 sg13g2_buf_2
xd0drv d0 d0_src vdrv 0 sg13g2_buf_2
xd1drv d1 d1_src vdrv 0 sg13g2_buf_2
xd2drv d2 d2_src vdrv 0 sg13g2_buf_2
xd3drv d3 d3_src vdrv 0 sg13g2_buf_2
xd4drv d4 d4_src vdrv 0 sg13g2_buf_2
xd5drv d5 d5_src vdrv 0 sg13g2_buf_2
xd6drv d6 d6_src vdrv 0 sg13g2_buf_2
xd7drv d7 d7_src vdrv 0 sg13g2_buf_2
xd8drv d8 d8_src vdrv 0 sg13g2_buf_2
xd9drv d9 d9_src vdrv 0 sg13g2_buf_2
xd10drv d10 d10_src vdrv 0 sg13g2_buf_2
xd11drv d11 d11_src vdrv 0 sg13g2_buf_2
xd12drv d12 d12_src vdrv 0 sg13g2_buf_2
xd13drv d13 d13_src vdrv 0 sg13g2_buf_2
xd14drv d14 d14_src vdrv 0 sg13g2_buf_2
xd15drv d15 d15_src vdrv 0 sg13g2_buf_2
xcode0drv code0 code0_src vdrv 0 sg13g2_buf_2
xcode1drv code1 code1_src vdrv 0 sg13g2_buf_2
xcode2drv code2 code2_src vdrv 0 sg13g2_buf_2

xmacro clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 code0 code1 code2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sram16x16

* Q loads
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

* power-up state: a stated pattern in every cell and output latch, so none starts metastable
.ic v(xmacro.xcore.xcol0.q0)=0 v(xmacro.xcore.xcol0.qb0)={vdd} v(xmacro.xcore.xcol0.q1)={vdd} v(xmacro.xcore.xcol0.qb1)=0 v(xmacro.xcore.xcol0.q2)=0 v(xmacro.xcore.xcol0.qb2)={vdd} v(xmacro.xcore.xcol0.q3)={vdd} v(xmacro.xcore.xcol0.qb3)=0 v(xmacro.xcore.xcol0.q4)=0 v(xmacro.xcore.xcol0.qb4)={vdd} v(xmacro.xcore.xcol0.q5)={vdd} v(xmacro.xcore.xcol0.qb5)=0 v(xmacro.xcore.xcol0.q6)=0 v(xmacro.xcore.xcol0.qb6)={vdd} v(xmacro.xcore.xcol0.q7)={vdd} v(xmacro.xcore.xcol0.qb7)=0 v(xmacro.xcore.xcol0.q8)=0 v(xmacro.xcore.xcol0.qb8)={vdd} v(xmacro.xcore.xcol0.q9)={vdd} v(xmacro.xcore.xcol0.qb9)=0 v(xmacro.xcore.xcol0.q10)=0 v(xmacro.xcore.xcol0.qb10)={vdd} v(xmacro.xcore.xcol0.q11)={vdd} v(xmacro.xcore.xcol0.qb11)=0 v(xmacro.xcore.xcol0.q12)=0 v(xmacro.xcore.xcol0.qb12)={vdd} v(xmacro.xcore.xcol0.q13)={vdd} v(xmacro.xcore.xcol0.qb13)=0 v(xmacro.xcore.xcol0.q14)=0 v(xmacro.xcore.xcol0.qb14)={vdd} v(xmacro.xcore.xcol0.q15)={vdd} v(xmacro.xcore.xcol0.qb15)=0
.ic v(xmacro.xcore.xcol0.xsense_hold_q)=0 v(xmacro.xcore.xcol0.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol1.q0)={vdd} v(xmacro.xcore.xcol1.qb0)=0 v(xmacro.xcore.xcol1.q1)=0 v(xmacro.xcore.xcol1.qb1)={vdd} v(xmacro.xcore.xcol1.q2)={vdd} v(xmacro.xcore.xcol1.qb2)=0 v(xmacro.xcore.xcol1.q3)=0 v(xmacro.xcore.xcol1.qb3)={vdd} v(xmacro.xcore.xcol1.q4)={vdd} v(xmacro.xcore.xcol1.qb4)=0 v(xmacro.xcore.xcol1.q5)=0 v(xmacro.xcore.xcol1.qb5)={vdd} v(xmacro.xcore.xcol1.q6)={vdd} v(xmacro.xcore.xcol1.qb6)=0 v(xmacro.xcore.xcol1.q7)=0 v(xmacro.xcore.xcol1.qb7)={vdd} v(xmacro.xcore.xcol1.q8)={vdd} v(xmacro.xcore.xcol1.qb8)=0 v(xmacro.xcore.xcol1.q9)=0 v(xmacro.xcore.xcol1.qb9)={vdd} v(xmacro.xcore.xcol1.q10)={vdd} v(xmacro.xcore.xcol1.qb10)=0 v(xmacro.xcore.xcol1.q11)=0 v(xmacro.xcore.xcol1.qb11)={vdd} v(xmacro.xcore.xcol1.q12)={vdd} v(xmacro.xcore.xcol1.qb12)=0 v(xmacro.xcore.xcol1.q13)=0 v(xmacro.xcore.xcol1.qb13)={vdd} v(xmacro.xcore.xcol1.q14)={vdd} v(xmacro.xcore.xcol1.qb14)=0 v(xmacro.xcore.xcol1.q15)=0 v(xmacro.xcore.xcol1.qb15)={vdd}
.ic v(xmacro.xcore.xcol1.xsense_hold_q)=0 v(xmacro.xcore.xcol1.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol2.q0)=0 v(xmacro.xcore.xcol2.qb0)={vdd} v(xmacro.xcore.xcol2.q1)={vdd} v(xmacro.xcore.xcol2.qb1)=0 v(xmacro.xcore.xcol2.q2)=0 v(xmacro.xcore.xcol2.qb2)={vdd} v(xmacro.xcore.xcol2.q3)={vdd} v(xmacro.xcore.xcol2.qb3)=0 v(xmacro.xcore.xcol2.q4)=0 v(xmacro.xcore.xcol2.qb4)={vdd} v(xmacro.xcore.xcol2.q5)={vdd} v(xmacro.xcore.xcol2.qb5)=0 v(xmacro.xcore.xcol2.q6)=0 v(xmacro.xcore.xcol2.qb6)={vdd} v(xmacro.xcore.xcol2.q7)={vdd} v(xmacro.xcore.xcol2.qb7)=0 v(xmacro.xcore.xcol2.q8)=0 v(xmacro.xcore.xcol2.qb8)={vdd} v(xmacro.xcore.xcol2.q9)={vdd} v(xmacro.xcore.xcol2.qb9)=0 v(xmacro.xcore.xcol2.q10)=0 v(xmacro.xcore.xcol2.qb10)={vdd} v(xmacro.xcore.xcol2.q11)={vdd} v(xmacro.xcore.xcol2.qb11)=0 v(xmacro.xcore.xcol2.q12)=0 v(xmacro.xcore.xcol2.qb12)={vdd} v(xmacro.xcore.xcol2.q13)={vdd} v(xmacro.xcore.xcol2.qb13)=0 v(xmacro.xcore.xcol2.q14)=0 v(xmacro.xcore.xcol2.qb14)={vdd} v(xmacro.xcore.xcol2.q15)={vdd} v(xmacro.xcore.xcol2.qb15)=0
.ic v(xmacro.xcore.xcol2.xsense_hold_q)=0 v(xmacro.xcore.xcol2.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol3.q0)={vdd} v(xmacro.xcore.xcol3.qb0)=0 v(xmacro.xcore.xcol3.q1)=0 v(xmacro.xcore.xcol3.qb1)={vdd} v(xmacro.xcore.xcol3.q2)={vdd} v(xmacro.xcore.xcol3.qb2)=0 v(xmacro.xcore.xcol3.q3)=0 v(xmacro.xcore.xcol3.qb3)={vdd} v(xmacro.xcore.xcol3.q4)={vdd} v(xmacro.xcore.xcol3.qb4)=0 v(xmacro.xcore.xcol3.q5)=0 v(xmacro.xcore.xcol3.qb5)={vdd} v(xmacro.xcore.xcol3.q6)={vdd} v(xmacro.xcore.xcol3.qb6)=0 v(xmacro.xcore.xcol3.q7)=0 v(xmacro.xcore.xcol3.qb7)={vdd} v(xmacro.xcore.xcol3.q8)={vdd} v(xmacro.xcore.xcol3.qb8)=0 v(xmacro.xcore.xcol3.q9)=0 v(xmacro.xcore.xcol3.qb9)={vdd} v(xmacro.xcore.xcol3.q10)={vdd} v(xmacro.xcore.xcol3.qb10)=0 v(xmacro.xcore.xcol3.q11)=0 v(xmacro.xcore.xcol3.qb11)={vdd} v(xmacro.xcore.xcol3.q12)={vdd} v(xmacro.xcore.xcol3.qb12)=0 v(xmacro.xcore.xcol3.q13)=0 v(xmacro.xcore.xcol3.qb13)={vdd} v(xmacro.xcore.xcol3.q14)={vdd} v(xmacro.xcore.xcol3.qb14)=0 v(xmacro.xcore.xcol3.q15)=0 v(xmacro.xcore.xcol3.qb15)={vdd}
.ic v(xmacro.xcore.xcol3.xsense_hold_q)=0 v(xmacro.xcore.xcol3.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol4.q0)=0 v(xmacro.xcore.xcol4.qb0)={vdd} v(xmacro.xcore.xcol4.q1)={vdd} v(xmacro.xcore.xcol4.qb1)=0 v(xmacro.xcore.xcol4.q2)=0 v(xmacro.xcore.xcol4.qb2)={vdd} v(xmacro.xcore.xcol4.q3)={vdd} v(xmacro.xcore.xcol4.qb3)=0 v(xmacro.xcore.xcol4.q4)=0 v(xmacro.xcore.xcol4.qb4)={vdd} v(xmacro.xcore.xcol4.q5)={vdd} v(xmacro.xcore.xcol4.qb5)=0 v(xmacro.xcore.xcol4.q6)=0 v(xmacro.xcore.xcol4.qb6)={vdd} v(xmacro.xcore.xcol4.q7)={vdd} v(xmacro.xcore.xcol4.qb7)=0 v(xmacro.xcore.xcol4.q8)=0 v(xmacro.xcore.xcol4.qb8)={vdd} v(xmacro.xcore.xcol4.q9)={vdd} v(xmacro.xcore.xcol4.qb9)=0 v(xmacro.xcore.xcol4.q10)=0 v(xmacro.xcore.xcol4.qb10)={vdd} v(xmacro.xcore.xcol4.q11)={vdd} v(xmacro.xcore.xcol4.qb11)=0 v(xmacro.xcore.xcol4.q12)=0 v(xmacro.xcore.xcol4.qb12)={vdd} v(xmacro.xcore.xcol4.q13)={vdd} v(xmacro.xcore.xcol4.qb13)=0 v(xmacro.xcore.xcol4.q14)=0 v(xmacro.xcore.xcol4.qb14)={vdd} v(xmacro.xcore.xcol4.q15)={vdd} v(xmacro.xcore.xcol4.qb15)=0
.ic v(xmacro.xcore.xcol4.xsense_hold_q)=0 v(xmacro.xcore.xcol4.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol5.q0)={vdd} v(xmacro.xcore.xcol5.qb0)=0 v(xmacro.xcore.xcol5.q1)=0 v(xmacro.xcore.xcol5.qb1)={vdd} v(xmacro.xcore.xcol5.q2)={vdd} v(xmacro.xcore.xcol5.qb2)=0 v(xmacro.xcore.xcol5.q3)=0 v(xmacro.xcore.xcol5.qb3)={vdd} v(xmacro.xcore.xcol5.q4)={vdd} v(xmacro.xcore.xcol5.qb4)=0 v(xmacro.xcore.xcol5.q5)=0 v(xmacro.xcore.xcol5.qb5)={vdd} v(xmacro.xcore.xcol5.q6)={vdd} v(xmacro.xcore.xcol5.qb6)=0 v(xmacro.xcore.xcol5.q7)=0 v(xmacro.xcore.xcol5.qb7)={vdd} v(xmacro.xcore.xcol5.q8)={vdd} v(xmacro.xcore.xcol5.qb8)=0 v(xmacro.xcore.xcol5.q9)=0 v(xmacro.xcore.xcol5.qb9)={vdd} v(xmacro.xcore.xcol5.q10)={vdd} v(xmacro.xcore.xcol5.qb10)=0 v(xmacro.xcore.xcol5.q11)=0 v(xmacro.xcore.xcol5.qb11)={vdd} v(xmacro.xcore.xcol5.q12)={vdd} v(xmacro.xcore.xcol5.qb12)=0 v(xmacro.xcore.xcol5.q13)=0 v(xmacro.xcore.xcol5.qb13)={vdd} v(xmacro.xcore.xcol5.q14)={vdd} v(xmacro.xcore.xcol5.qb14)=0 v(xmacro.xcore.xcol5.q15)=0 v(xmacro.xcore.xcol5.qb15)={vdd}
.ic v(xmacro.xcore.xcol5.xsense_hold_q)=0 v(xmacro.xcore.xcol5.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol6.q0)=0 v(xmacro.xcore.xcol6.qb0)={vdd} v(xmacro.xcore.xcol6.q1)={vdd} v(xmacro.xcore.xcol6.qb1)=0 v(xmacro.xcore.xcol6.q2)=0 v(xmacro.xcore.xcol6.qb2)={vdd} v(xmacro.xcore.xcol6.q3)={vdd} v(xmacro.xcore.xcol6.qb3)=0 v(xmacro.xcore.xcol6.q4)=0 v(xmacro.xcore.xcol6.qb4)={vdd} v(xmacro.xcore.xcol6.q5)={vdd} v(xmacro.xcore.xcol6.qb5)=0 v(xmacro.xcore.xcol6.q6)=0 v(xmacro.xcore.xcol6.qb6)={vdd} v(xmacro.xcore.xcol6.q7)={vdd} v(xmacro.xcore.xcol6.qb7)=0 v(xmacro.xcore.xcol6.q8)=0 v(xmacro.xcore.xcol6.qb8)={vdd} v(xmacro.xcore.xcol6.q9)={vdd} v(xmacro.xcore.xcol6.qb9)=0 v(xmacro.xcore.xcol6.q10)=0 v(xmacro.xcore.xcol6.qb10)={vdd} v(xmacro.xcore.xcol6.q11)={vdd} v(xmacro.xcore.xcol6.qb11)=0 v(xmacro.xcore.xcol6.q12)=0 v(xmacro.xcore.xcol6.qb12)={vdd} v(xmacro.xcore.xcol6.q13)={vdd} v(xmacro.xcore.xcol6.qb13)=0 v(xmacro.xcore.xcol6.q14)=0 v(xmacro.xcore.xcol6.qb14)={vdd} v(xmacro.xcore.xcol6.q15)={vdd} v(xmacro.xcore.xcol6.qb15)=0
.ic v(xmacro.xcore.xcol6.xsense_hold_q)=0 v(xmacro.xcore.xcol6.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol7.q0)={vdd} v(xmacro.xcore.xcol7.qb0)=0 v(xmacro.xcore.xcol7.q1)=0 v(xmacro.xcore.xcol7.qb1)={vdd} v(xmacro.xcore.xcol7.q2)={vdd} v(xmacro.xcore.xcol7.qb2)=0 v(xmacro.xcore.xcol7.q3)=0 v(xmacro.xcore.xcol7.qb3)={vdd} v(xmacro.xcore.xcol7.q4)={vdd} v(xmacro.xcore.xcol7.qb4)=0 v(xmacro.xcore.xcol7.q5)=0 v(xmacro.xcore.xcol7.qb5)={vdd} v(xmacro.xcore.xcol7.q6)={vdd} v(xmacro.xcore.xcol7.qb6)=0 v(xmacro.xcore.xcol7.q7)=0 v(xmacro.xcore.xcol7.qb7)={vdd} v(xmacro.xcore.xcol7.q8)={vdd} v(xmacro.xcore.xcol7.qb8)=0 v(xmacro.xcore.xcol7.q9)=0 v(xmacro.xcore.xcol7.qb9)={vdd} v(xmacro.xcore.xcol7.q10)={vdd} v(xmacro.xcore.xcol7.qb10)=0 v(xmacro.xcore.xcol7.q11)=0 v(xmacro.xcore.xcol7.qb11)={vdd} v(xmacro.xcore.xcol7.q12)={vdd} v(xmacro.xcore.xcol7.qb12)=0 v(xmacro.xcore.xcol7.q13)=0 v(xmacro.xcore.xcol7.qb13)={vdd} v(xmacro.xcore.xcol7.q14)={vdd} v(xmacro.xcore.xcol7.qb14)=0 v(xmacro.xcore.xcol7.q15)=0 v(xmacro.xcore.xcol7.qb15)={vdd}
.ic v(xmacro.xcore.xcol7.xsense_hold_q)=0 v(xmacro.xcore.xcol7.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol8.q0)=0 v(xmacro.xcore.xcol8.qb0)={vdd} v(xmacro.xcore.xcol8.q1)={vdd} v(xmacro.xcore.xcol8.qb1)=0 v(xmacro.xcore.xcol8.q2)=0 v(xmacro.xcore.xcol8.qb2)={vdd} v(xmacro.xcore.xcol8.q3)={vdd} v(xmacro.xcore.xcol8.qb3)=0 v(xmacro.xcore.xcol8.q4)=0 v(xmacro.xcore.xcol8.qb4)={vdd} v(xmacro.xcore.xcol8.q5)={vdd} v(xmacro.xcore.xcol8.qb5)=0 v(xmacro.xcore.xcol8.q6)=0 v(xmacro.xcore.xcol8.qb6)={vdd} v(xmacro.xcore.xcol8.q7)={vdd} v(xmacro.xcore.xcol8.qb7)=0 v(xmacro.xcore.xcol8.q8)=0 v(xmacro.xcore.xcol8.qb8)={vdd} v(xmacro.xcore.xcol8.q9)={vdd} v(xmacro.xcore.xcol8.qb9)=0 v(xmacro.xcore.xcol8.q10)=0 v(xmacro.xcore.xcol8.qb10)={vdd} v(xmacro.xcore.xcol8.q11)={vdd} v(xmacro.xcore.xcol8.qb11)=0 v(xmacro.xcore.xcol8.q12)=0 v(xmacro.xcore.xcol8.qb12)={vdd} v(xmacro.xcore.xcol8.q13)={vdd} v(xmacro.xcore.xcol8.qb13)=0 v(xmacro.xcore.xcol8.q14)=0 v(xmacro.xcore.xcol8.qb14)={vdd} v(xmacro.xcore.xcol8.q15)={vdd} v(xmacro.xcore.xcol8.qb15)=0
.ic v(xmacro.xcore.xcol8.xsense_hold_q)=0 v(xmacro.xcore.xcol8.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol9.q0)={vdd} v(xmacro.xcore.xcol9.qb0)=0 v(xmacro.xcore.xcol9.q1)=0 v(xmacro.xcore.xcol9.qb1)={vdd} v(xmacro.xcore.xcol9.q2)={vdd} v(xmacro.xcore.xcol9.qb2)=0 v(xmacro.xcore.xcol9.q3)=0 v(xmacro.xcore.xcol9.qb3)={vdd} v(xmacro.xcore.xcol9.q4)={vdd} v(xmacro.xcore.xcol9.qb4)=0 v(xmacro.xcore.xcol9.q5)=0 v(xmacro.xcore.xcol9.qb5)={vdd} v(xmacro.xcore.xcol9.q6)={vdd} v(xmacro.xcore.xcol9.qb6)=0 v(xmacro.xcore.xcol9.q7)=0 v(xmacro.xcore.xcol9.qb7)={vdd} v(xmacro.xcore.xcol9.q8)={vdd} v(xmacro.xcore.xcol9.qb8)=0 v(xmacro.xcore.xcol9.q9)=0 v(xmacro.xcore.xcol9.qb9)={vdd} v(xmacro.xcore.xcol9.q10)={vdd} v(xmacro.xcore.xcol9.qb10)=0 v(xmacro.xcore.xcol9.q11)=0 v(xmacro.xcore.xcol9.qb11)={vdd} v(xmacro.xcore.xcol9.q12)={vdd} v(xmacro.xcore.xcol9.qb12)=0 v(xmacro.xcore.xcol9.q13)=0 v(xmacro.xcore.xcol9.qb13)={vdd} v(xmacro.xcore.xcol9.q14)={vdd} v(xmacro.xcore.xcol9.qb14)=0 v(xmacro.xcore.xcol9.q15)=0 v(xmacro.xcore.xcol9.qb15)={vdd}
.ic v(xmacro.xcore.xcol9.xsense_hold_q)=0 v(xmacro.xcore.xcol9.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol10.q0)=0 v(xmacro.xcore.xcol10.qb0)={vdd} v(xmacro.xcore.xcol10.q1)={vdd} v(xmacro.xcore.xcol10.qb1)=0 v(xmacro.xcore.xcol10.q2)=0 v(xmacro.xcore.xcol10.qb2)={vdd} v(xmacro.xcore.xcol10.q3)={vdd} v(xmacro.xcore.xcol10.qb3)=0 v(xmacro.xcore.xcol10.q4)=0 v(xmacro.xcore.xcol10.qb4)={vdd} v(xmacro.xcore.xcol10.q5)={vdd} v(xmacro.xcore.xcol10.qb5)=0 v(xmacro.xcore.xcol10.q6)=0 v(xmacro.xcore.xcol10.qb6)={vdd} v(xmacro.xcore.xcol10.q7)={vdd} v(xmacro.xcore.xcol10.qb7)=0 v(xmacro.xcore.xcol10.q8)=0 v(xmacro.xcore.xcol10.qb8)={vdd} v(xmacro.xcore.xcol10.q9)={vdd} v(xmacro.xcore.xcol10.qb9)=0 v(xmacro.xcore.xcol10.q10)=0 v(xmacro.xcore.xcol10.qb10)={vdd} v(xmacro.xcore.xcol10.q11)={vdd} v(xmacro.xcore.xcol10.qb11)=0 v(xmacro.xcore.xcol10.q12)=0 v(xmacro.xcore.xcol10.qb12)={vdd} v(xmacro.xcore.xcol10.q13)={vdd} v(xmacro.xcore.xcol10.qb13)=0 v(xmacro.xcore.xcol10.q14)=0 v(xmacro.xcore.xcol10.qb14)={vdd} v(xmacro.xcore.xcol10.q15)={vdd} v(xmacro.xcore.xcol10.qb15)=0
.ic v(xmacro.xcore.xcol10.xsense_hold_q)=0 v(xmacro.xcore.xcol10.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol11.q0)={vdd} v(xmacro.xcore.xcol11.qb0)=0 v(xmacro.xcore.xcol11.q1)=0 v(xmacro.xcore.xcol11.qb1)={vdd} v(xmacro.xcore.xcol11.q2)={vdd} v(xmacro.xcore.xcol11.qb2)=0 v(xmacro.xcore.xcol11.q3)=0 v(xmacro.xcore.xcol11.qb3)={vdd} v(xmacro.xcore.xcol11.q4)={vdd} v(xmacro.xcore.xcol11.qb4)=0 v(xmacro.xcore.xcol11.q5)=0 v(xmacro.xcore.xcol11.qb5)={vdd} v(xmacro.xcore.xcol11.q6)={vdd} v(xmacro.xcore.xcol11.qb6)=0 v(xmacro.xcore.xcol11.q7)=0 v(xmacro.xcore.xcol11.qb7)={vdd} v(xmacro.xcore.xcol11.q8)={vdd} v(xmacro.xcore.xcol11.qb8)=0 v(xmacro.xcore.xcol11.q9)=0 v(xmacro.xcore.xcol11.qb9)={vdd} v(xmacro.xcore.xcol11.q10)={vdd} v(xmacro.xcore.xcol11.qb10)=0 v(xmacro.xcore.xcol11.q11)=0 v(xmacro.xcore.xcol11.qb11)={vdd} v(xmacro.xcore.xcol11.q12)={vdd} v(xmacro.xcore.xcol11.qb12)=0 v(xmacro.xcore.xcol11.q13)=0 v(xmacro.xcore.xcol11.qb13)={vdd} v(xmacro.xcore.xcol11.q14)={vdd} v(xmacro.xcore.xcol11.qb14)=0 v(xmacro.xcore.xcol11.q15)=0 v(xmacro.xcore.xcol11.qb15)={vdd}
.ic v(xmacro.xcore.xcol11.xsense_hold_q)=0 v(xmacro.xcore.xcol11.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol12.q0)=0 v(xmacro.xcore.xcol12.qb0)={vdd} v(xmacro.xcore.xcol12.q1)={vdd} v(xmacro.xcore.xcol12.qb1)=0 v(xmacro.xcore.xcol12.q2)=0 v(xmacro.xcore.xcol12.qb2)={vdd} v(xmacro.xcore.xcol12.q3)={vdd} v(xmacro.xcore.xcol12.qb3)=0 v(xmacro.xcore.xcol12.q4)=0 v(xmacro.xcore.xcol12.qb4)={vdd} v(xmacro.xcore.xcol12.q5)={vdd} v(xmacro.xcore.xcol12.qb5)=0 v(xmacro.xcore.xcol12.q6)=0 v(xmacro.xcore.xcol12.qb6)={vdd} v(xmacro.xcore.xcol12.q7)={vdd} v(xmacro.xcore.xcol12.qb7)=0 v(xmacro.xcore.xcol12.q8)=0 v(xmacro.xcore.xcol12.qb8)={vdd} v(xmacro.xcore.xcol12.q9)={vdd} v(xmacro.xcore.xcol12.qb9)=0 v(xmacro.xcore.xcol12.q10)=0 v(xmacro.xcore.xcol12.qb10)={vdd} v(xmacro.xcore.xcol12.q11)={vdd} v(xmacro.xcore.xcol12.qb11)=0 v(xmacro.xcore.xcol12.q12)=0 v(xmacro.xcore.xcol12.qb12)={vdd} v(xmacro.xcore.xcol12.q13)={vdd} v(xmacro.xcore.xcol12.qb13)=0 v(xmacro.xcore.xcol12.q14)=0 v(xmacro.xcore.xcol12.qb14)={vdd} v(xmacro.xcore.xcol12.q15)={vdd} v(xmacro.xcore.xcol12.qb15)=0
.ic v(xmacro.xcore.xcol12.xsense_hold_q)=0 v(xmacro.xcore.xcol12.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol13.q0)={vdd} v(xmacro.xcore.xcol13.qb0)=0 v(xmacro.xcore.xcol13.q1)=0 v(xmacro.xcore.xcol13.qb1)={vdd} v(xmacro.xcore.xcol13.q2)={vdd} v(xmacro.xcore.xcol13.qb2)=0 v(xmacro.xcore.xcol13.q3)=0 v(xmacro.xcore.xcol13.qb3)={vdd} v(xmacro.xcore.xcol13.q4)={vdd} v(xmacro.xcore.xcol13.qb4)=0 v(xmacro.xcore.xcol13.q5)=0 v(xmacro.xcore.xcol13.qb5)={vdd} v(xmacro.xcore.xcol13.q6)={vdd} v(xmacro.xcore.xcol13.qb6)=0 v(xmacro.xcore.xcol13.q7)=0 v(xmacro.xcore.xcol13.qb7)={vdd} v(xmacro.xcore.xcol13.q8)={vdd} v(xmacro.xcore.xcol13.qb8)=0 v(xmacro.xcore.xcol13.q9)=0 v(xmacro.xcore.xcol13.qb9)={vdd} v(xmacro.xcore.xcol13.q10)={vdd} v(xmacro.xcore.xcol13.qb10)=0 v(xmacro.xcore.xcol13.q11)=0 v(xmacro.xcore.xcol13.qb11)={vdd} v(xmacro.xcore.xcol13.q12)={vdd} v(xmacro.xcore.xcol13.qb12)=0 v(xmacro.xcore.xcol13.q13)=0 v(xmacro.xcore.xcol13.qb13)={vdd} v(xmacro.xcore.xcol13.q14)={vdd} v(xmacro.xcore.xcol13.qb14)=0 v(xmacro.xcore.xcol13.q15)=0 v(xmacro.xcore.xcol13.qb15)={vdd}
.ic v(xmacro.xcore.xcol13.xsense_hold_q)=0 v(xmacro.xcore.xcol13.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol14.q0)=0 v(xmacro.xcore.xcol14.qb0)={vdd} v(xmacro.xcore.xcol14.q1)={vdd} v(xmacro.xcore.xcol14.qb1)=0 v(xmacro.xcore.xcol14.q2)=0 v(xmacro.xcore.xcol14.qb2)={vdd} v(xmacro.xcore.xcol14.q3)={vdd} v(xmacro.xcore.xcol14.qb3)=0 v(xmacro.xcore.xcol14.q4)=0 v(xmacro.xcore.xcol14.qb4)={vdd} v(xmacro.xcore.xcol14.q5)={vdd} v(xmacro.xcore.xcol14.qb5)=0 v(xmacro.xcore.xcol14.q6)=0 v(xmacro.xcore.xcol14.qb6)={vdd} v(xmacro.xcore.xcol14.q7)={vdd} v(xmacro.xcore.xcol14.qb7)=0 v(xmacro.xcore.xcol14.q8)=0 v(xmacro.xcore.xcol14.qb8)={vdd} v(xmacro.xcore.xcol14.q9)={vdd} v(xmacro.xcore.xcol14.qb9)=0 v(xmacro.xcore.xcol14.q10)=0 v(xmacro.xcore.xcol14.qb10)={vdd} v(xmacro.xcore.xcol14.q11)={vdd} v(xmacro.xcore.xcol14.qb11)=0 v(xmacro.xcore.xcol14.q12)=0 v(xmacro.xcore.xcol14.qb12)={vdd} v(xmacro.xcore.xcol14.q13)={vdd} v(xmacro.xcore.xcol14.qb13)=0 v(xmacro.xcore.xcol14.q14)=0 v(xmacro.xcore.xcol14.qb14)={vdd} v(xmacro.xcore.xcol14.q15)={vdd} v(xmacro.xcore.xcol14.qb15)=0
.ic v(xmacro.xcore.xcol14.xsense_hold_q)=0 v(xmacro.xcore.xcol14.xsense_hold_qn)={vdd}
.ic v(xmacro.xcore.xcol15.q0)={vdd} v(xmacro.xcore.xcol15.qb0)=0 v(xmacro.xcore.xcol15.q1)=0 v(xmacro.xcore.xcol15.qb1)={vdd} v(xmacro.xcore.xcol15.q2)={vdd} v(xmacro.xcore.xcol15.qb2)=0 v(xmacro.xcore.xcol15.q3)=0 v(xmacro.xcore.xcol15.qb3)={vdd} v(xmacro.xcore.xcol15.q4)={vdd} v(xmacro.xcore.xcol15.qb4)=0 v(xmacro.xcore.xcol15.q5)=0 v(xmacro.xcore.xcol15.qb5)={vdd} v(xmacro.xcore.xcol15.q6)={vdd} v(xmacro.xcore.xcol15.qb6)=0 v(xmacro.xcore.xcol15.q7)=0 v(xmacro.xcore.xcol15.qb7)={vdd} v(xmacro.xcore.xcol15.q8)={vdd} v(xmacro.xcore.xcol15.qb8)=0 v(xmacro.xcore.xcol15.q9)=0 v(xmacro.xcore.xcol15.qb9)={vdd} v(xmacro.xcore.xcol15.q10)={vdd} v(xmacro.xcore.xcol15.qb10)=0 v(xmacro.xcore.xcol15.q11)=0 v(xmacro.xcore.xcol15.qb11)={vdd} v(xmacro.xcore.xcol15.q12)={vdd} v(xmacro.xcore.xcol15.qb12)=0 v(xmacro.xcore.xcol15.q13)=0 v(xmacro.xcore.xcol15.qb13)={vdd} v(xmacro.xcore.xcol15.q14)={vdd} v(xmacro.xcore.xcol15.qb14)=0 v(xmacro.xcore.xcol15.q15)=0 v(xmacro.xcore.xcol15.qb15)={vdd}
.ic v(xmacro.xcore.xcol15.xsense_hold_q)=0 v(xmacro.xcore.xcol15.xsense_hold_qn)={vdd}

* results, read at the end of the run
aresult [done_d pass_valid_d pass_code2_d pass_code1_d pass_code0_d passed3_d passed2_d passed1_d passed0_d
+ fail_valid_d fail_addr3_d fail_addr2_d fail_addr1_d fail_addr0_d fail_code2_d fail_code1_d fail_code0_d
+ err9_d err8_d err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d]
+ [done pass_valid pass_code2 pass_code1 pass_code0 passed3 passed2 passed1 passed0
+ fail_valid fail_addr3 fail_addr2 fail_addr1 fail_addr0 fail_code2 fail_code1 fail_code0
+ err9 err8 err7 err6 err5 err4 err3 err2 err1 err0] to_analog

.save v(done) v(pass_valid) v(pass_code2) v(pass_code1) v(pass_code0)
+ v(passed3) v(passed2) v(passed1) v(passed0)
+ v(fail_valid) v(fail_addr3) v(fail_addr2) v(fail_addr1) v(fail_addr0) v(fail_code2) v(fail_code1) v(fail_code0)
+ v(err9) v(err8) v(err7) v(err6) v(err5) v(err4) v(err3) v(err2) v(err1) v(err0)

* 16 writes and eight elements of 48 operations, if every code passes, end with done near 4205 ns
* direct Newton never settles the macro's latches, so go straight to gmin stepping. Gear, because
* trapezoidal integration at this reltol read row 0 inverted in every column at tt after the code
* stepped to 3, where the ladder bench gives 187 mV (doc/design_notes.rst). Every node gets 1 Tohm
* to ground: when a wordline falls, the node between a cell's two access devices is left floating
* below ground, and without a path of its own Gear stopped with 'timestep too small' at tt.
.option noopiter method=gear rshunt=1e12
.tran 50p 4300n 0 200p

.control
* XSPICE drops trtol to 1 for the whole circuit when A devices are present, which costs about
* 40% more time points on the transistors. The screen is judged by its counts, which came out the
* same at trtol 12 as at 7 and under Gear at tt and ss, for 9% fewer iterations at tt
* (doc/speed_settings.rst); the read bench keeps its own tighter setting for the timing figures.
set xtrtol=12
run
let last = length(time) - 1
if v(done)[last] lt vh
  echo "screen did not finish: no figures"
else
  let codes = 8*(v(passed3)[last] gt vh) + 4*(v(passed2)[last] gt vh) + 2*(v(passed1)[last] gt vh) + (v(passed0)[last] gt vh)
  let errors = 512*(v(err9)[last] gt vh) + 256*(v(err8)[last] gt vh) + 128*(v(err7)[last] gt vh) + 64*(v(err6)[last] gt vh)
  let errors = errors + 32*(v(err5)[last] gt vh) + 16*(v(err4)[last] gt vh) + 8*(v(err3)[last] gt vh)
  let errors = errors + 4*(v(err2)[last] gt vh) + 2*(v(err1)[last] gt vh) + (v(err0)[last] gt vh)
  let pass = (v(pass_valid)[last] gt vh)
  let pass_code = 4*(v(pass_code2)[last] gt vh) + 2*(v(pass_code1)[last] gt vh) + (v(pass_code0)[last] gt vh)
  let fail = (v(fail_valid)[last] gt vh)
  let fail_addr = 8*(v(fail_addr3)[last] gt vh) + 4*(v(fail_addr2)[last] gt vh) + 2*(v(fail_addr1)[last] gt vh) + (v(fail_addr0)[last] gt vh)
  let fail_code = 4*(v(fail_code2)[last] gt vh) + 2*(v(fail_code1)[last] gt vh) + (v(fail_code0)[last] gt vh)
  echo "codes_passed = $&codes"
  echo "errors = $&errors"
  echo "pass_valid = $&pass"
  echo "pass_code = $&pass_code"
  echo "fail_valid = $&fail"
  echo "fail_addr = $&fail_addr"
  echo "fail_code = $&fail_code"
end
.endc
.end
