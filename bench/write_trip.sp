bitcell write trip point

.csparam vdd={vdd}

vsupply vdd 0 {vdd}
vground vssa 0 0
vwordline wldrive 0 {vdd}
vbitlineb bldriveb 0 {vdd}
vbitline bldrive 0 {vdd}
rwordline wldrive wl 100
rbitlineb bldriveb blb 100

* bitline driver, about the on resistance of the write driver stack
rbitline bldrive bl 1k

xcell bl blb wl q qb vdd vssa 0 bitcell

* the cell must start from q = 1, never from its metastable point
.nodeset v(q)={vdd} v(qb)=0

.save v(bl) v(q) v(qb)

.control
let step = -0.001
dc vbitline $&vdd 0 $&step

* state check at the first point
let start_margin = v(q)[0] - v(qb)[0]
if start_margin < 0.8 * vdd
  echo "write_trip: cell does not start at q = 1"
  quit 1
end

* the sweep jumps across the fold and the 1k drop changes sign there, so an
* interpolated q = qb crossing lands inside the jump. Take v(bl) at the last
* point that still holds q = 1 instead.
let held = v(q) gt v(qb)
if vecmin(held) > 0.5
  echo "write_trip: cell never flipped"
  quit 1
end
let trip_mv = 1000 * vecmin(v(bl) * held + 10 * vdd * (1 - held))
echo "trip_mv = $&trip_mv"

rusage time
.endc

.end
