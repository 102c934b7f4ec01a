* JURAM leakage against the thin baseline cell

* each cell on its own supply and bitline sources
xjuram bljuram blbjuram wl qj qbj vjuram 0 vjuram 0 juram_bitcell
xthin  blthin  blbthin  wl qt qbt vthin  0 vthin  0 juram_thin_bitcell
vjuram   vjuram   0 {vdd}
vthin    vthin    0 {vdd}

* write q = 0 through bl, then hold with the word line low
vbljuram  bljuramsource  0 pwl(0 {vdd} 2n {vdd} 2.1n 0 5n 0 5.1n {vdd})
vblbjuram blbjuramsource 0 {vdd}
vblthin   blthinsource   0 pwl(0 {vdd} 2n {vdd} 2.1n 0 5n 0 5.1n {vdd})
vblbthin  blbthinsource  0 {vdd}
rbljuram  bljuramsource  bljuram  200
rblbjuram blbjuramsource blbjuram 200
rblthin   blthinsource   blthin   200
rblbthin  blbthinsource  blbthin  200
vwl wlsource 0 pwl(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0)
rwl wlsource wl 200

.csparam supply = {vdd}

.control
set num_threads=1
tran 0.5n 100n

* both cells must hold a full state
meas tran juram_held find v(qbj) at=100n
meas tran juram_low find v(qj) at=100n
meas tran thin_held find v(qbt) at=100n
meas tran thin_low find v(qt) at=100n
let juram_state = juram_held - juram_low
let thin_state = thin_held - thin_low
if juram_state < 0.9 * supply
  echo "juram_bitcell is not held, so no ratio"
  quit 1
end
if thin_state < 0.9 * supply
  echo "juram_thin_bitcell is not held, so no ratio"
  quit 1
end

* cell current over the last 50 ns
let juram = -(i(vjuram) + i(vbljuram) + i(vblbjuram))
let thin = -(i(vthin) + i(vblthin) + i(vblbthin))
meas tran juram_current avg juram from=50n to=100n
meas tran thin_current avg thin from=50n to=100n
let juram_leakage_pa = 1e12 * juram_current
let thin_leakage_pa = 1e12 * thin_current
let leakage_ratio = juram_current / thin_current
echo "juram_leakage_pa = $&juram_leakage_pa"
echo "thin_leakage_pa = $&thin_leakage_pa"
echo "leakage_ratio = $&leakage_ratio"
.endc
