* JURAM hold margin

* cell under test, word line low
xcell bl blb wl q qb vdd 0 vdd 0 juram_bitcell
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

* forcing sources, connected by a low resistance only while they sweep
vforceq  forceq  0 0
vforceqb forceqb 0 0
rforceq  forceq  q  1e12
rforceqb forceqb qb 1e12

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale

* hold curves, one node forced at a time
alter rforceq = 1e-3
dc vforceq 0 $&supply 0.002
wrdata hold_q.txt v(qb)
alter rforceq = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $&supply 0.002
wrdata hold_qb.txt v(q)
.endc
