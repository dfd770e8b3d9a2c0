* read current of one bitcell on each side, bitlines held at vdd, wordline high
.param held=0
.csparam vh={vdd/2}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* wordline from 0.5 ns through a kit buffer
vwl wl_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
xwl wl wl_src vdrv 0 sg13g2_buf_2

xcell bl blb wl q qb vdd 0 0 bitcell
.ic v(q)={held*vdd} v(qb)={vdd-held*vdd}
.option reltol=1e-4
.save i(vbl) i(vblb) v(q) v(qb)

* the same sample holds 0 and then 1, because a run keeps its mismatch across alterparam and reset
.control
tran 10p 2.5n 0 50p
meas tran read0 avg i(vbl) from=2n to=2.5n
meas tran low0 find v(q) at=2.5n
let i_read0_ua = -read0 * 1e6
echo "i_read0_ua = $&i_read0_ua"
echo "held0_low_v = $&low0"
destroy all
alterparam held = 1
reset
tran 10p 2.5n 0 50p
meas tran read1 avg i(vblb) from=2n to=2.5n
meas tran low1 find v(qb) at=2.5n
let i_read1_ua = -read1 * 1e6
echo "i_read1_ua = $&i_read1_ua"
echo "held1_low_v = $&low1"
.endc
.end
