.subckt delay_line en rstart code0 code1 code2 tap vdd vss
xbias en nbias pbias vdd vss delay_bias

* code 0 waits for the selected wordline: a chain of stacked gates follows the decoder's own
* gate delays over the corners, which a starved stage (set by the resistor) would not, and
* a replica wordline would charge another 32 access gates every read
xoffset rstart start vdd vss delay_offset

xstage1 start tap1 rstart nbias pbias vdd vss delay_stage
xstage2 tap1 tap2 rstart nbias pbias vdd vss delay_stage
xstage3 tap2 tap3 rstart nbias pbias vdd vss delay_stage
xstage4 tap3 tap4 rstart nbias pbias vdd vss delay_stage
xstage5 tap4 tap5 rstart nbias pbias vdd vss delay_stage
xstage6 tap5 tap6 rstart nbias pbias vdd vss delay_stage
xstage7 tap6 tap7 rstart nbias pbias vdd vss delay_stage

* gates of a missing eighth stage, so the last step sees the same load
xdummyn vss tap7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdummyp vdd tap7 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

xmux start tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 tap vdd vss tap_mux

* wire estimates, not drawn yet
cnbias nbias vss 5f
crstart rstart vss 6f
ctap1 tap1 vss 1.5f
ctap2 tap2 vss 1.5f
ctap3 tap3 vss 1.5f
ctap4 tap4 vss 1.5f
ctap5 tap5 vss 1.5f
ctap6 tap6 vss 1.5f
ctap7 tap7 vss 1.5f
.ends
