code ladder: one column slice read at every code

.include $ROOT/spice/column.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/delay_line.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vdd={vdd}

vsupply vdd 0 {vdd}

* clock and inputs through kit buffers
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclkbuf clk clk_src vdd 0 sg13g2_buf_4

ven en_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
xenbuf en_pin en_src vdd 0 sg13g2_buf_2

* codes 0 to 7, one read each, launched at the falling edge
vcode0 code_src0 0 pwl(0 0 10.1n 0 10.15n {vdd} 20.1n {vdd} 20.15n 0 30.1n 0 30.15n {vdd} 40.1n {vdd} 40.15n 0 50.1n 0 50.15n {vdd} 60.1n {vdd} 60.15n 0 70.1n 0 70.15n {vdd})
vcode1 code_src1 0 pwl(0 0 20.1n 0 20.15n {vdd} 40.1n {vdd} 40.15n 0 60.1n 0 60.15n {vdd})
vcode2 code_src2 0 pwl(0 0 40.1n 0 40.15n {vdd})
xcodebuf0 code_pin0 code_src0 vdd 0 sg13g2_buf_2
xcodebuf1 code_pin1 code_src1 vdd 0 sg13g2_buf_2
xcodebuf2 code_pin2 code_src2 vdd 0 sg13g2_buf_2

* row 6 (a1 and a2 high), whose cell in column 0 holds a 0, so bl falls
xlow tie_low vdd 0 sg13g2_tielo
xhigh tie_high vdd 0 sg13g2_tiehi

* input latches in use, and the data-latch gate, which the data latches hang on instead
xlaten en_pin lat_open en vdd 0 input_latch
xlatwe tie_low lat_open we vdd 0 input_latch
xlata0 tie_low lat_open a0 vdd 0 input_latch
xlata1 tie_high lat_open a1 vdd 0 input_latch
xlata2 tie_high lat_open a2 vdd 0 input_latch
xlata3 tie_low lat_open a3 vdd 0 input_latch
xlatcode0 code_pin0 lat_open code0 vdd 0 input_latch
xlatcode1 code_pin1 lat_open code1 vdd 0 input_latch
xlatcode2 code_pin2 lat_open code2 vdd 0 input_latch
xdataen lat_open tie_low lat_open_d vdd 0 data_enable
clat lat_open 0 5f

* blocks under test
xcontrol clk en we tap pre_n wlen wen rstart sae lat_open vdd 0 timing_control
xdelay en rstart code0 code1 code2 tap vdd 0 delay_line
xdecoder a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 decoder
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen tie_low sae q vdd 0 0 column
cq q 0 10f

* the other fifteen columns: their row 6 cells on precharged bitlines, so the wordline sees
* every access gate as it switches, and the wordline wiring of the redrawn column's
* extraction, 1.5 fF a column
xload1 vdd vdd wl6 lq1 lqb1 vdd 0 0 bitcell
xload2 vdd vdd wl6 lq2 lqb2 vdd 0 0 bitcell
xload3 vdd vdd wl6 lq3 lqb3 vdd 0 0 bitcell
xload4 vdd vdd wl6 lq4 lqb4 vdd 0 0 bitcell
xload5 vdd vdd wl6 lq5 lqb5 vdd 0 0 bitcell
xload6 vdd vdd wl6 lq6 lqb6 vdd 0 0 bitcell
xload7 vdd vdd wl6 lq7 lqb7 vdd 0 0 bitcell
xload8 vdd vdd wl6 lq8 lqb8 vdd 0 0 bitcell
xload9 vdd vdd wl6 lq9 lqb9 vdd 0 0 bitcell
xload10 vdd vdd wl6 lq10 lqb10 vdd 0 0 bitcell
xload11 vdd vdd wl6 lq11 lqb11 vdd 0 0 bitcell
xload12 vdd vdd wl6 lq12 lqb12 vdd 0 0 bitcell
xload13 vdd vdd wl6 lq13 lqb13 vdd 0 0 bitcell
xload14 vdd vdd wl6 lq14 lqb14 vdd 0 0 bitcell
xload15 vdd vdd wl6 lq15 lqb15 vdd 0 0 bitcell
cwl6 wl6 0 22.7f

* the other fifteen columns on the control lines: gate area of their sense amplifiers
* (tail, isolation pair, set and reset gates), precharge and write drivers, and the wiring of
* the redrawn column's extraction (sae 4.6, pre_n 1.2 and wen 1.0 fF a column)
xsaen 0 sae 0 0 sg13_lv_nmos w=18u l=0.13u ng=15 m=1
xsaep vdd sae vdd vdd sg13_lv_pmos w=19.5u l=0.13u ng=15 m=1
csae sae 0 69f
xpren vdd pre_n vdd vdd sg13_lv_pmos w=18u l=0.13u ng=15 m=1
cpre pre_n 0 18f
xwenn 0 wen 0 0 sg13_lv_nmos w=30u l=0.13u ng=30 m=1
cwen wen 0 14.4f

* power-up state: the column's cells alternate, row 6 holds a 0; the load cells hold a 0 too
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd} v(xcol.q1)={vdd} v(xcol.qb1)=0 v(xcol.q2)=0 v(xcol.qb2)={vdd}
+ v(xcol.q3)={vdd} v(xcol.qb3)=0 v(xcol.q4)=0 v(xcol.qb4)={vdd} v(xcol.q5)={vdd} v(xcol.qb5)=0
+ v(xcol.q6)=0 v(xcol.qb6)={vdd} v(xcol.q7)={vdd} v(xcol.qb7)=0 v(xcol.q8)=0 v(xcol.qb8)={vdd}
+ v(xcol.q9)={vdd} v(xcol.qb9)=0 v(xcol.q10)=0 v(xcol.qb10)={vdd} v(xcol.q11)={vdd} v(xcol.qb11)=0
+ v(xcol.q12)=0 v(xcol.qb12)={vdd} v(xcol.q13)={vdd} v(xcol.qb13)=0 v(xcol.q14)=0 v(xcol.qb14)={vdd}
+ v(xcol.q15)={vdd} v(xcol.qb15)=0
.ic v(lq1)=0 v(lqb1)={vdd} v(lq2)=0 v(lqb2)={vdd} v(lq3)=0 v(lqb3)={vdd} v(lq4)=0 v(lqb4)={vdd}
+ v(lq5)=0 v(lqb5)={vdd} v(lq6)=0 v(lqb6)={vdd} v(lq7)=0 v(lqb7)={vdd} v(lq8)=0 v(lqb8)={vdd}
+ v(lq9)=0 v(lqb9)={vdd} v(lq10)=0 v(lqb10)={vdd} v(lq11)=0 v(lqb11)={vdd} v(lq12)=0 v(lqb12)={vdd}
+ v(lq13)=0 v(lqb13)={vdd} v(lq14)=0 v(lqb14)={vdd} v(lq15)=0 v(lqb15)={vdd}
.ic v(xcol.xsense_hold_q)=0 v(xcol.xsense_hold_qn)={vdd}
.ic v(lat_open)={vdd} v(wlen)=0 v(en)=0 v(we)=0 v(a0)=0 v(a1)={vdd} v(a2)={vdd} v(a3)=0
+ v(code0)=0 v(code1)=0 v(code2)=0

.save v(clk) v(sae) v(wl6) v(bl) v(blb) v(xcol.xsense_reset_n)

* reltol 1e-4 as in the delay_line bench, which put SAE within 1% of Gear
.option reltol=1e-4

.control
tran 50p 85n 0 200p
let half = vdd / 2
let diff = vector(8)
let wl_at = vector(8)
let wl_fall = vector(8)
let delay = vector(8)
let resolved = vector(8)

let code = 0
while code < 8
  let edge = code + 1
  let window = 4.9n + code * 10n
  meas tran t_clk when v(clk)=$&half rise=$&edge
  meas tran t_sae when v(sae)=$&half rise=1 td=$&window
  let window_end = window + 5n
  meas tran t_wl when v(wl6)=$&half rise=1 from=$&window to=$&window_end
  meas tran t_wlfall when v(wl6)=$&half fall=1 td=$&window
  meas tran t_latch when v(xcol.xsense_reset_n)=$&half fall=1 td=$&window
  meas tran v_bl find v(bl) at=$&t_sae
  meas tran v_blb find v(blb) at=$&t_sae
  let diff[code] = (v_blb - v_bl) * 1e3
  let delay[code] = (t_sae - t_clk) * 1e12
  let wl_at[code] = (t_wl - t_clk) * 1e12
  let wl_fall[code] = (t_wlfall - t_sae) * 1e12
  let resolved[code] = (t_latch - t_clk) * 1e12
  let code = code + 1
end

let gains = diff[1,7] - diff[0,6]
let gain_low = vecmin(gains[0,4])
let gain_high = vecmax(gains[0,4])
let fall_worst = vecmax(wl_fall)
let code0_offset = delay[0] - wl_at[0]

let value = diff[0]
echo "diff_c0_mv = $&value"
let value = diff[1]
echo "diff_c1_mv = $&value"
let value = diff[2]
echo "diff_c2_mv = $&value"
let value = diff[3]
echo "diff_c3_mv = $&value"
let value = diff[4]
echo "diff_c4_mv = $&value"
let value = diff[5]
echo "diff_c5_mv = $&value"
let value = diff[6]
echo "diff_c6_mv = $&value"
let value = diff[7]
echo "diff_c7_mv = $&value"
let value = gains[0]
echo "gain_c1_mv = $&value"
let value = gains[1]
echo "gain_c2_mv = $&value"
let value = gains[2]
echo "gain_c3_mv = $&value"
let value = gains[3]
echo "gain_c4_mv = $&value"
let value = gains[4]
echo "gain_c5_mv = $&value"
let value = gains[5]
echo "gain_c6_mv = $&value"
let value = gains[6]
echo "gain_c7_mv = $&value"
let value = delay[0]
echo "sae_c0_ps = $&value"
let value = delay[1]
echo "sae_c1_ps = $&value"
let value = delay[2]
echo "sae_c2_ps = $&value"
let value = delay[3]
echo "sae_c3_ps = $&value"
let value = delay[4]
echo "sae_c4_ps = $&value"
let value = delay[5]
echo "sae_c5_ps = $&value"
let value = delay[6]
echo "sae_c6_ps = $&value"
let value = delay[7]
echo "sae_c7_ps = $&value"
let value = resolved[7]
echo "resolved_c7_ps = $&value"
let value = wl_at[0]
echo "wl_ps = $&value"
echo "code0_after_wl_ps = $&code0_offset"
echo "wl_fall_after_sae_ps = $&fall_worst"
echo "gain_min_mv = $&gain_low"
echo "gain_max_mv = $&gain_high"
.endc
.end
