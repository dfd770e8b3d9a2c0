* row decoder: two 2-to-4 nand2 predecoders, nor2 per row, wordline drivers gated by wlen

.subckt decoder a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss

* true and complement
xbuf0 a0 a0_t a0_c vdd vss addr_buf
xbuf1 a1 a1_t a1_c vdd vss addr_buf
xbuf2 a2 a2_t a2_c vdd vss addr_buf
xbuf3 a3 a3_t a3_c vdd vss addr_buf

* predecode a1 a0, active low
xpa0 a0_c a1_c pa_n0 vdd vss predecode_nand2
xpa1 a0_t a1_c pa_n1 vdd vss predecode_nand2
xpa2 a0_c a1_t pa_n2 vdd vss predecode_nand2
xpa3 a0_t a1_t pa_n3 vdd vss predecode_nand2

* predecode a3 a2, active low
xpb0 a2_c a3_c pb_n0 vdd vss predecode_nand2
xpb1 a2_t a3_c pb_n1 vdd vss predecode_nand2
xpb2 a2_c a3_t pb_n2 vdd vss predecode_nand2
xpb3 a2_t a3_t pb_n3 vdd vss predecode_nand2

* row select
xrow0 pa_n0 pb_n0 sel0 vdd vss row_nor2
xrow1 pa_n1 pb_n0 sel1 vdd vss row_nor2
xrow2 pa_n2 pb_n0 sel2 vdd vss row_nor2
xrow3 pa_n3 pb_n0 sel3 vdd vss row_nor2
xrow4 pa_n0 pb_n1 sel4 vdd vss row_nor2
xrow5 pa_n1 pb_n1 sel5 vdd vss row_nor2
xrow6 pa_n2 pb_n1 sel6 vdd vss row_nor2
xrow7 pa_n3 pb_n1 sel7 vdd vss row_nor2
xrow8 pa_n0 pb_n2 sel8 vdd vss row_nor2
xrow9 pa_n1 pb_n2 sel9 vdd vss row_nor2
xrow10 pa_n2 pb_n2 sel10 vdd vss row_nor2
xrow11 pa_n3 pb_n2 sel11 vdd vss row_nor2
xrow12 pa_n0 pb_n3 sel12 vdd vss row_nor2
xrow13 pa_n1 pb_n3 sel13 vdd vss row_nor2
xrow14 pa_n2 pb_n3 sel14 vdd vss row_nor2
xrow15 pa_n3 pb_n3 sel15 vdd vss row_nor2

* wordline drivers; wlen reaches only these, so the wordline closes two gates after SAE
xdrv0 sel0 wlen wl0 vdd vss wl_driver
xdrv1 sel1 wlen wl1 vdd vss wl_driver
xdrv2 sel2 wlen wl2 vdd vss wl_driver
xdrv3 sel3 wlen wl3 vdd vss wl_driver
xdrv4 sel4 wlen wl4 vdd vss wl_driver
xdrv5 sel5 wlen wl5 vdd vss wl_driver
xdrv6 sel6 wlen wl6 vdd vss wl_driver
xdrv7 sel7 wlen wl7 vdd vss wl_driver
xdrv8 sel8 wlen wl8 vdd vss wl_driver
xdrv9 sel9 wlen wl9 vdd vss wl_driver
xdrv10 sel10 wlen wl10 vdd vss wl_driver
xdrv11 sel11 wlen wl11 vdd vss wl_driver
xdrv12 sel12 wlen wl12 vdd vss wl_driver
xdrv13 sel13 wlen wl13 vdd vss wl_driver
xdrv14 sel14 wlen wl14 vdd vss wl_driver
xdrv15 sel15 wlen wl15 vdd vss wl_driver

* estimated wire loads: predecode lines run the 40 um height of the row stack
cpa0 pa_n0 vss 6f
cpa1 pa_n1 vss 6f
cpa2 pa_n2 vss 6f
cpa3 pa_n3 vss 6f
cpb0 pb_n0 vss 6f
cpb1 pb_n1 vss 6f
cpb2 pb_n2 vss 6f
cpb3 pb_n3 vss 6f

* wlen runs the height of the driver column
cwlen wlen vss 6f
.ends decoder
