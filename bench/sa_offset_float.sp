* sense-amplifier offset on floating precharged bitlines, populated with sixteen cells
.include $ROOT/spice/column.spice
.param draw=0
.csparam vh={vdd/2}
.csparam sae_start={vdd/10}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* precharge until 0.3 ns, sense enable at 1.2 ns, through kit buffers
vpre pre_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
xpre pre_n pre_src vdrv 0 sg13g2_buf_2
vsae sae_src 0 pwl(0 0 1.2n 0 1.25n {vdd})
xsae sae sae_src vdrv 0 sg13g2_buf_4

* write driver off
vwen wen_src 0 0
xwen wen wen_src vdrv 0 sg13g2_buf_2
vd d_src 0 0
xd d d_src vdrv 0 sg13g2_buf_2

* differential: draw is the current taken from one bitline for 300 ps after the
* precharge has let go, from blb when positive and from bl when negative
ibl bl 0 pwl(0 0 0.6n 0 0.62n {(abs(draw) - draw) / 2} 0.9n {(abs(draw) - draw) / 2} 0.92n 0)
iblb blb 0 pwl(0 0 0.6n 0 0.62n {(abs(draw) + draw) / 2} 0.9n {(abs(draw) + draw) / 2} 0.92n 0)

* sixteen unselected cells in a checkerboard
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen d sae q vdd 0 0 column
cq q 0 10f
.ic v(xcol.q0)={vdd} v(xcol.qb0)=0 v(xcol.q1)=0 v(xcol.qb1)={vdd} v(xcol.q2)={vdd} v(xcol.qb2)=0
+ v(xcol.q3)=0 v(xcol.qb3)={vdd} v(xcol.q4)={vdd} v(xcol.qb4)=0 v(xcol.q5)=0 v(xcol.qb5)={vdd}
+ v(xcol.q6)={vdd} v(xcol.qb6)=0 v(xcol.q7)=0 v(xcol.qb7)={vdd} v(xcol.q8)={vdd} v(xcol.qb8)=0
+ v(xcol.q9)=0 v(xcol.qb9)={vdd} v(xcol.q10)={vdd} v(xcol.qb10)=0 v(xcol.q11)=0 v(xcol.qb11)={vdd}
+ v(xcol.q12)={vdd} v(xcol.qb12)=0 v(xcol.q13)=0 v(xcol.qb13)={vdd} v(xcol.q14)={vdd} v(xcol.qb14)=0
+ v(xcol.q15)=0 v(xcol.qb15)={vdd}
.ic v(xcol.xsense.hold_q)=0 v(xcol.xsense.hold_qn)={vdd}

.save v(q) v(bl) v(blb) v(sae)
.control
* a draw of 4 uA for 300 ps moves a bitline by about 75 mV at every corner
let low = -4u
let high = 4u
let low_difference = 0
let high_difference = 0
let low_seen = 0
let high_seen = 0
let trial = 0
while trial < 8
  let middle = (low + high) / 2
  alterparam draw = $&middle
  reset
  tran 10p 3.4n 0 50p
  let difference = v(bl) - v(blb)
  meas tran before_sae find difference when v(sae)=sae_start rise=1

  * q is read 2 ns after sae because near the threshold the latch takes up to 0.8 ns at ss
  meas tran qout find v(q) at=3.3n
  if qout > vh
    let high = middle
    let high_difference = before_sae
    let high_seen = 1
  else
    let low = middle
    let low_difference = before_sae
    let low_seen = 1
  end
  destroy all
  let trial = trial + 1
end

* no figure unless the search saw the latch go both ways, so a sample outside the range fails
if low_seen * high_seen > 0
  let offset = (low_difference + high_difference) / 2 * 1000
  echo "offset_mv = $&offset"
else
  echo "offset search did not bracket the threshold"
end
.endc
.end
