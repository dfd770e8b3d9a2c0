delay line with timing control, two reads per code

.include $ROOT/spice/delay_line.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vdd={vdd}

vsupply vdd 0 {vdd}

* clock and inputs through kit buffers
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclkbuf clk clk_src vdd 0 sg13g2_buf_2

ven en_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
xenbuf en_pin en_src vdd 0 sg13g2_buf_2

* codes 5 0 1 2 3 4 6 7, two reads each, launched at the falling edge
vcode0 code_src0 0 pwl(0 {vdd} 20.1n {vdd} 20.15n 0 40.1n 0 40.15n {vdd} 60.1n {vdd} 60.15n 0 80.1n 0 80.15n {vdd} 100.1n {vdd} 100.15n 0 120.1n 0 120.15n 0 140.1n 0 140.15n {vdd})
vcode1 code_src1 0 pwl(0 0 60.1n 0 60.15n {vdd} 100.1n {vdd} 100.15n 0 120.1n 0 120.15n {vdd})
vcode2 code_src2 0 pwl(0 {vdd} 20.1n {vdd} 20.15n 0 100.1n 0 100.15n {vdd})
xcodebuf0 code_pin0 code_src0 vdd 0 sg13g2_buf_2
xcodebuf1 code_pin1 code_src1 vdd 0 sg13g2_buf_2
xcodebuf2 code_pin2 code_src2 vdd 0 sg13g2_buf_2

* input latches, five in use, the other three and the data-latch gate as a lumped gate load
xlaten en_pin lat_open en vdd 0 input_latch
xlatwe 0 lat_open we vdd 0 input_latch
xlatcode0 code_pin0 lat_open code0 vdd 0 input_latch
xlatcode1 code_pin1 lat_open code1 vdd 0 input_latch
xlatcode2 code_pin2 lat_open code2 vdd 0 input_latch
xopenn 0 lat_open 0 0 sg13_lv_nmos w=1.55u l=0.13u ng=4 m=1
xopenp vdd lat_open vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=4 m=1

* the operating point fails at ss and ff unless the open latches start near their inputs
.nodeset v(lat_open)={vdd} v(wlen)=0 v(en)=0 v(we)=0 v(code0)={vdd} v(code1)=0 v(code2)={vdd}

* device under test
xcontrol clk en we tap pre_n wlen wen rstart sae lat_open vdd 0 timing_control
xdelay en rstart code0 code1 code2 tap vdd 0 delay_line

* wiring along the array edge: sae and pre_n as the sixteen drawn columns' extraction gives
* them (4.7 and 1.2 fF a column), the others estimated
csae sae 0 76f
cpre pre_n 0 19f
cwlen wlen 0 6f
cwen wen 0 40f
copen lat_open 0 5f

* bitlines held high through a resistor, blb a little lower so the latches resolve
rbl vdd bl 1k
rblb vdd blb 1k
rblbdown blb 0 20k

* sense amplifiers on SAE
xsa1 bl blb sae q1 vdd 0 sense_amp
xsa2 bl blb sae q2 vdd 0 sense_amp
xsa3 bl blb sae q3 vdd 0 sense_amp
xsa4 bl blb sae q4 vdd 0 sense_amp
xsa5 bl blb sae q5 vdd 0 sense_amp
xsa6 bl blb sae q6 vdd 0 sense_amp
xsa7 bl blb sae q7 vdd 0 sense_amp
xsa8 bl blb sae q8 vdd 0 sense_amp
xsa9 bl blb sae q9 vdd 0 sense_amp
xsa10 bl blb sae q10 vdd 0 sense_amp
xsa11 bl blb sae q11 vdd 0 sense_amp
xsa12 bl blb sae q12 vdd 0 sense_amp
xsa13 bl blb sae q13 vdd 0 sense_amp
xsa14 bl blb sae q14 vdd 0 sense_amp
xsa15 bl blb sae q15 vdd 0 sense_amp
xsa16 bl blb sae q16 vdd 0 sense_amp

* gate loads of the precharge, write drivers and the sixteen wordline drivers' enables
xpren vdd pre_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=40 m=1
xwenn 0 wen 0 0 sg13_lv_nmos w=32u l=0.13u ng=32 m=1
xwlenn 0 wlen 0 0 sg13_lv_nmos w=16u l=0.13u ng=16 m=1
xwlenp vdd wlen vdd vdd sg13_lv_pmos w=25.6u l=0.13u ng=16 m=1

.save v(clk) v(sae) v(en) v(xdelay.nbias)

* the default reltol put the delays about 1% late against Gear: keep 1e-4 here, as in the
* read bench; without its own maximum step the run would step no further than the 50 ps print
* step between edges
.option reltol=1e-4

.control
tran 50p 165n 0 200p
let half = vdd / 2

* second read of each code, counted from its own clock edge
meas tran delay_c5 trig v(clk) val=$&half rise=2 targ v(sae) val=$&half rise=1 td=15n
meas tran delay_c0 trig v(clk) val=$&half rise=4 targ v(sae) val=$&half rise=1 td=35n
meas tran delay_c1 trig v(clk) val=$&half rise=6 targ v(sae) val=$&half rise=1 td=55n
meas tran delay_c2 trig v(clk) val=$&half rise=8 targ v(sae) val=$&half rise=1 td=75n
meas tran delay_c3 trig v(clk) val=$&half rise=10 targ v(sae) val=$&half rise=1 td=95n
meas tran delay_c4 trig v(clk) val=$&half rise=12 targ v(sae) val=$&half rise=1 td=115n
meas tran delay_c6 trig v(clk) val=$&half rise=14 targ v(sae) val=$&half rise=1 td=135n
meas tran delay_c7 trig v(clk) val=$&half rise=16 targ v(sae) val=$&half rise=1 td=155n

* first read after EN, and bias settling
meas tran first_read trig v(clk) val=$&half rise=1 targ v(sae) val=$&half rise=1 td=5n
meas tran nbias_final find v(xdelay.nbias) at=4.9n
meas tran en_rise when v(en)=$&half rise=1

* nbias rests at VDD while EN is low and falls to its level after EN, so it is settled once
* it passes 2% above its final value
let settled = 1.02 * nbias_final
meas tran bias_at when v(xdelay.nbias)=$&settled fall=1

let delays = vector(8)
let delays[0] = delay_c0
let delays[1] = delay_c1
let delays[2] = delay_c2
let delays[3] = delay_c3
let delays[4] = delay_c4
let delays[5] = delay_c5
let delays[6] = delay_c6
let delays[7] = delay_c7
let steps = delays[1,7] - delays[0,6]
let step_min = vecmin(steps)

let c0_ps = delay_c0 * 1e12
echo "delay_c0_ps = $&c0_ps"
let c1_ps = delay_c1 * 1e12
echo "delay_c1_ps = $&c1_ps"
let c2_ps = delay_c2 * 1e12
echo "delay_c2_ps = $&c2_ps"
let c3_ps = delay_c3 * 1e12
echo "delay_c3_ps = $&c3_ps"
let c4_ps = delay_c4 * 1e12
echo "delay_c4_ps = $&c4_ps"
let c5_ps = delay_c5 * 1e12
echo "delay_c5_ps = $&c5_ps"
let c6_ps = delay_c6 * 1e12
echo "delay_c6_ps = $&c6_ps"
let c7_ps = delay_c7 * 1e12
echo "delay_c7_ps = $&c7_ps"
let step_ps = step_min * 1e12
echo "step_min_ps = $&step_ps"
let first_ps = first_read * 1e12
echo "first_read_ps = $&first_ps"
let settle_ps = (bias_at - en_rise) * 1e12
echo "bias_settle_ps = $&settle_ps"
.endc
.end
