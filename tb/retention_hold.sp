* JURAM hold margin at the retention rails

* Benches share no results, so the cell is held at the least cell voltage that the macro's
* retention rows guarantee, 0.54 V. The schematic array over juram_railbias kept at least 571 mV
* at 1.08 V (sf, -40 C; 573 mV at 85 C), spread 4 mV sigma by mismatch; the bound is 31 mV below.
* The post line's --supply in signoff/juram.toml carries the same figure.
.param cell_voltage = 0.54

* cell under test, word line low, bitlines and n-well at the supply
xcell bl blb wl q qb vdd vssa vdd 0 juram_bitcell
vdd vdd 0 {vdd}
vvssa vssa 0 {vdd - cell_voltage}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

* forcing sources from vssa, connected by a low resistance only while they sweep
* Both the swept voltage and the written node are taken from vssa, so the curves span the
* cell's own rails.
vforceq  forceq  vssa 0
vforceqb forceqb vssa 0
rforceq  forceq  q  1e12
rforceqb forceqb qb 1e12

.csparam cell = {cell_voltage}

.control
set num_threads=1
set wr_singlescale

* hold curves, one node forced at a time
alter rforceq = 1e-3
dc vforceq 0 $&cell 0.002
let qb_cell = v(qb) - v(vssa)
wrdata hold_q.txt qb_cell
alter rforceq = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $&cell 0.002
let q_cell = v(q) - v(vssa)
wrdata hold_qb.txt q_cell
.endc
