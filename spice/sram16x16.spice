* alder-margin macro: 16 words of 16 bits

.subckt sram16x16_core clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 code0 code1 code2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss vssa

* input latches, open while clk and wlen are low; the data latches only before a write
xlen en lat_open en_l vdd vss input_latch
xlwe we lat_open we_l vdd vss input_latch
xla0 a0 lat_open a0_l vdd vss input_latch
xla1 a1 lat_open a1_l vdd vss input_latch
xla2 a2 lat_open a2_l vdd vss input_latch
xla3 a3 lat_open a3_l vdd vss input_latch
xlc0 code0 lat_open code0_l vdd vss input_latch
xlc1 code1 lat_open code1_l vdd vss input_latch
xlc2 code2 lat_open code2_l vdd vss input_latch
xdataen lat_open we lat_open_d vdd vss data_enable
xld0 d0 lat_open_d d0_l vdd vss input_latch
xld1 d1 lat_open_d d1_l vdd vss input_latch
xld2 d2 lat_open_d d2_l vdd vss input_latch
xld3 d3 lat_open_d d3_l vdd vss input_latch
xld4 d4 lat_open_d d4_l vdd vss input_latch
xld5 d5 lat_open_d d5_l vdd vss input_latch
xld6 d6 lat_open_d d6_l vdd vss input_latch
xld7 d7 lat_open_d d7_l vdd vss input_latch
xld8 d8 lat_open_d d8_l vdd vss input_latch
xld9 d9 lat_open_d d9_l vdd vss input_latch
xld10 d10 lat_open_d d10_l vdd vss input_latch
xld11 d11 lat_open_d d11_l vdd vss input_latch
xld12 d12 lat_open_d d12_l vdd vss input_latch
xld13 d13 lat_open_d d13_l vdd vss input_latch
xld14 d14 lat_open_d d14_l vdd vss input_latch
xld15 d15 lat_open_d d15_l vdd vss input_latch

* timing
xtiming clk en_l we_l tap pre_n wlen wen rstart sae lat_open vdd vss timing_control
xdelay en_l rstart code0_l code1_l code2_l tap vdd vss delay_line

* rows
xdecoder a0_l a1_l a2_l a3_l wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd vss decoder

* columns
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d0_l sae q0 vdd vss vssa column
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d1_l sae q1 vdd vss vssa column
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d2_l sae q2 vdd vss vssa column
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d3_l sae q3 vdd vss vssa column
xcol4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d4_l sae q4 vdd vss vssa column
xcol5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d5_l sae q5 vdd vss vssa column
xcol6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d6_l sae q6 vdd vss vssa column
xcol7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d7_l sae q7 vdd vss vssa column
xcol8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d8_l sae q8 vdd vss vssa column
xcol9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d9_l sae q9 vdd vss vssa column
xcol10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d10_l sae q10 vdd vss vssa column
xcol11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d11_l sae q11 vdd vss vssa column
xcol12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d12_l sae q12 vdd vss vssa column
xcol13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d13_l sae q13 vdd vss vssa column
xcol14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d14_l sae q14 vdd vss vssa column
xcol15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen d15_l sae q15 vdd vss vssa column

* estimated wire load of the latch enable along the input latches; pre_n, wen and sae cross
* the drawn columns, whose extraction carries them
clat lat_open vss 5f
clatd lat_open_d vss 7f
.ends sram16x16_core

* the macro joins the array ground to vss
.subckt sram16x16 clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 code0 code1 code2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss
xcore clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 code0 code1 code2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss vss sram16x16_core
.ends sram16x16
