* JURAM baseline read margin match

* both cells in read condition, each with its own mismatch draw
xjuram bl bl wl qj qbj vdd 0 vdd 0 juram_bitcell
xthin  bl bl wl qt qbt vdd 0 vdd 0 juram_thin_bitcell
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vwl wl 0 {vdd}

* forcing sources, connected by a low resistance only while they sweep
vforce force 0 0
rforceqj  force qj  1e12
rforceqbj force qbj 1e12
rforceqt  force qt  1e12
rforceqbt force qbt 1e12

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale

* read curves, one node forced at a time
alter rforceqj = 1e-3
dc vforce 0 $&supply 0.004
wrdata juram_q.txt v(qbj)
alter rforceqj = 1e12
alter rforceqbj = 1e-3
dc vforce 0 $&supply 0.004
wrdata juram_qb.txt v(qj)
alter rforceqbj = 1e12
alter rforceqt = 1e-3
dc vforce 0 $&supply 0.004
wrdata thin_q.txt v(qbt)
alter rforceqt = 1e12
alter rforceqbt = 1e-3
dc vforce 0 $&supply 0.004
wrdata thin_qb.txt v(qt)
.endc
