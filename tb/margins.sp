* JURAM read margin and write trip

* cell under test, both storage nodes reachable
xcell bl blb wl q qb vdd 0 vdd 0 juram_bitcell
vdd vdd 0 {vdd}
vwl wl 0 {vdd}

* bitlines: held for the read curves, ramped for the write trip
vbl  bl  0 pwl(0 {vdd} 10n {vdd} 110n 0 111n {vdd})
vblb blb 0 pwl(0 {vdd} 1n {vdd} 2n 0 5n 0 6n {vdd} 210n {vdd} 310n 0 311n {vdd})

* forcing sources, connected by a low resistance only while they sweep
vforceq  forceq  0 0
vforceqb forceqb 0 0
rforceq  forceq  q  1e12
rforceqb forceqb qb 1e12

* supply for the control section
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale

* write trip, q then qb pulled down by its bitline
tran 0.1n 320n
meas tran tflipq when v(q)=v(qb) cross=1 from=10n to=111n
meas tran vtripq find v(bl) at=tflipq
meas tran tflipqb when v(q)=v(qb) cross=1 from=210n to=311n
meas tran vtripqb find v(blb) at=tflipqb
let write_trip_mv = 1000 * min(vtripq, vtripqb)
echo "write_trip_mv = $&write_trip_mv"

* read curves, bitlines at the supply
alter vbl dc = $&supply
alter vblb dc = $&supply
alter rforceq = 1e-3
dc vforceq 0 $&supply 0.004
wrdata read_q.txt v(qb)
alter rforceq = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $&supply 0.004
wrdata read_qb.txt v(q)
.endc
