bitcell read snm butterfly

.csparam vdd={vdd}

vsupply vdd 0 {vdd}
vground vssa 0 0
vwordline wldrive 0 {vdd}
vbitline bldrive 0 {vdd}
vbitlineb bldriveb 0 {vdd}
rwordline wldrive wl 100
rbitline bldrive bl 100
rbitlineb bldriveb blb 100

xcell bl blb wl q qb vdd vssa 0 bitcell

* each sweep forces one node. The other force resistor is opened to 1e12 ohm
* rather than removed, because both sweeps must see the same mismatch draw.
vforceq forceq 0 0
rforceq forceq q 1
vforceqb forceqb 0 0
rforceqb forceqb qb 1e12

.save v(q) v(qb)

.control
set wr_singlescale
let step = vdd / 240

* curve 1: qb against q
dc vforceq 0 $&vdd $&step
wrdata butterfly_q.txt v(q) v(qb)

* curve 2: q against qb
alter rforceq = 1e12
alter rforceqb = 1
dc vforceqb 0 $&vdd $&step
wrdata butterfly_qb.txt v(qb) v(q)

rusage time
.endc

.end
