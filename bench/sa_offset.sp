* sense-amplifier offset on a bitline populated with sixteen cells, by bisection on the bitline differential
.include $ROOT/spice/column.spice
.csparam vh={vdd/2}
.csparam vfull={vdd}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* bitline levels, each through a 2 kohm source: for a trial differential dv the search puts bl at
* vdd and blb at vdd - dv when dv > 0, and bl at vdd + dv and blb at vdd when dv < 0
vbl bl_src 0 {vdd}
vblb blb_src 0 {vdd}
rbl bl_src bl 2k
rblb blb_src blb 2k

* precharge off, write driver off, sense enable at 1 ns through a kit buffer
vpre pre_src 0 {vdd}
xpre pre_n pre_src vdrv 0 sg13g2_buf_2
vwen wen_src 0 0
xwen wen wen_src vdrv 0 sg13g2_buf_2
vd d_src 0 0
xd d d_src vdrv 0 sg13g2_buf_2
vsae sae_src 0 pwl(0 0 1n 0 1.05n {vdd})
xsae sae sae_src vdrv 0 sg13g2_buf_4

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

* the latch resolves from a few millivolts, so keep reltol at 1e-4
.option reltol=1e-4

.save v(q)
.control
let low = -0.06
let high = 0.06
let trial = 0
while trial < 8
  let middle = (low + high) / 2
  * alter sets the two sources without the reset that alterparam needs, which loaded the circuit
  * again on every trial. The step is capped at 100 ps: at 200 ps one trial near the latch's
  * balance point stopped with 'timestep too small' on the redrawn column (fs, sample 17).
  let vlow = vfull - abs(middle)
  if middle > 0
    alter vbl dc = $&vfull
    alter vblb dc = $&vlow
  else
    alter vbl dc = $&vlow
    alter vblb dc = $&vfull
  end
  tran 10p 3.4n 0 100p
  meas tran qout find v(q) at=3.3n
  if qout > vh
    let high = middle
  else
    let low = middle
  end
  destroy all
  let trial = trial + 1
end
let offset = (low + high) / 2 * 1000
echo "offset_mv = $&offset"
.endc
.end
