* JURAM standby leakage

* array under test
.include spice/juram_array.sp
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 vdd 0 juram_array
vdd vdd 0 {vdd}

* Bitline drivers, one per column parity. The checkerboard writes 1 (blb pulled low)
* where row and column have the same parity, so even columns take their low pulses in
* even rows on blb and in odd rows on bl, and odd columns the other way round.
vevenbl  evenbl  0 pwl(0 {vdd} 6n {vdd} 6.1n 0 9n 0 9.1n {vdd} 14n {vdd} 14.1n 0 17n 0 17.1n {vdd}
+ 22n {vdd} 22.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 33n 0 33.1n {vdd} 38n {vdd} 38.1n 0 41n 0 41.1n {vdd}
+ 46n {vdd} 46.1n 0 49n 0 49.1n {vdd} 54n {vdd} 54.1n 0 57n 0 57.1n {vdd} 62n {vdd} 62.1n 0 65n 0 65.1n {vdd})
vevenblb evenblb 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 13n 0 13.1n {vdd}
+ 18n {vdd} 18.1n 0 21n 0 21.1n {vdd} 26n {vdd} 26.1n 0 29n 0 29.1n {vdd} 34n {vdd} 34.1n 0 37n 0 37.1n {vdd}
+ 42n {vdd} 42.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 53n 0 53.1n {vdd} 58n {vdd} 58.1n 0 61n 0 61.1n {vdd})
voddbl   oddbl   0 pwl(0 {vdd} 2n {vdd} 2.1n 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 13n 0 13.1n {vdd}
+ 18n {vdd} 18.1n 0 21n 0 21.1n {vdd} 26n {vdd} 26.1n 0 29n 0 29.1n {vdd} 34n {vdd} 34.1n 0 37n 0 37.1n {vdd}
+ 42n {vdd} 42.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 53n 0 53.1n {vdd} 58n {vdd} 58.1n 0 61n 0 61.1n {vdd})
voddblb  oddblb  0 pwl(0 {vdd} 6n {vdd} 6.1n 0 9n 0 9.1n {vdd} 14n {vdd} 14.1n 0 17n 0 17.1n {vdd}
+ 22n {vdd} 22.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 33n 0 33.1n {vdd} 38n {vdd} 38.1n 0 41n 0 41.1n {vdd}
+ 46n {vdd} 46.1n 0 49n 0 49.1n {vdd} 54n {vdd} 54.1n 0 57n 0 57.1n {vdd} 62n {vdd} 62.1n 0 65n 0 65.1n {vdd})

* source impedance, 200 ohm per line
rbl0 evenbl bl0 200
rblb0 evenblb blb0 200
rbl1 oddbl bl1 200
rblb1 oddblb blb1 200
rbl2 evenbl bl2 200
rblb2 evenblb blb2 200
rbl3 oddbl bl3 200
rblb3 oddblb blb3 200
rbl4 evenbl bl4 200
rblb4 evenblb blb4 200
rbl5 oddbl bl5 200
rblb5 oddblb blb5 200
rbl6 evenbl bl6 200
rblb6 evenblb blb6 200
rbl7 oddbl bl7 200
rblb7 oddblb blb7 200
rbl8 evenbl bl8 200
rblb8 evenblb blb8 200
rbl9 oddbl bl9 200
rblb9 oddblb blb9 200
rbl10 evenbl bl10 200
rblb10 evenblb blb10 200
rbl11 oddbl bl11 200
rblb11 oddblb blb11 200
rbl12 evenbl bl12 200
rblb12 evenblb blb12 200
rbl13 oddbl bl13 200
rblb13 oddblb blb13 200
rbl14 evenbl bl14 200
rblb14 evenblb blb14 200
rbl15 oddbl bl15 200
rblb15 oddblb blb15 200

* word lines, one 2 ns pulse per row, 200 ohm like a driver
vwl0 wlsource0 0 pwl(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0)
rwl0 wlsource0 wl0 200
vwl1 wlsource1 0 pwl(0 0 6.5n 0 6.6n {vdd} 8.5n {vdd} 8.6n 0)
rwl1 wlsource1 wl1 200
vwl2 wlsource2 0 pwl(0 0 10.5n 0 10.6n {vdd} 12.5n {vdd} 12.6n 0)
rwl2 wlsource2 wl2 200
vwl3 wlsource3 0 pwl(0 0 14.5n 0 14.6n {vdd} 16.5n {vdd} 16.6n 0)
rwl3 wlsource3 wl3 200
vwl4 wlsource4 0 pwl(0 0 18.5n 0 18.6n {vdd} 20.5n {vdd} 20.6n 0)
rwl4 wlsource4 wl4 200
vwl5 wlsource5 0 pwl(0 0 22.5n 0 22.6n {vdd} 24.5n {vdd} 24.6n 0)
rwl5 wlsource5 wl5 200
vwl6 wlsource6 0 pwl(0 0 26.5n 0 26.6n {vdd} 28.5n {vdd} 28.6n 0)
rwl6 wlsource6 wl6 200
vwl7 wlsource7 0 pwl(0 0 30.5n 0 30.6n {vdd} 32.5n {vdd} 32.6n 0)
rwl7 wlsource7 wl7 200
vwl8 wlsource8 0 pwl(0 0 34.5n 0 34.6n {vdd} 36.5n {vdd} 36.6n 0)
rwl8 wlsource8 wl8 200
vwl9 wlsource9 0 pwl(0 0 38.5n 0 38.6n {vdd} 40.5n {vdd} 40.6n 0)
rwl9 wlsource9 wl9 200
vwl10 wlsource10 0 pwl(0 0 42.5n 0 42.6n {vdd} 44.5n {vdd} 44.6n 0)
rwl10 wlsource10 wl10 200
vwl11 wlsource11 0 pwl(0 0 46.5n 0 46.6n {vdd} 48.5n {vdd} 48.6n 0)
rwl11 wlsource11 wl11 200
vwl12 wlsource12 0 pwl(0 0 50.5n 0 50.6n {vdd} 52.5n {vdd} 52.6n 0)
rwl12 wlsource12 wl12 200
vwl13 wlsource13 0 pwl(0 0 54.5n 0 54.6n {vdd} 56.5n {vdd} 56.6n 0)
rwl13 wlsource13 wl13 200
vwl14 wlsource14 0 pwl(0 0 58.5n 0 58.6n {vdd} 60.5n {vdd} 60.6n 0)
rwl14 wlsource14 wl14 200
vwl15 wlsource15 0 pwl(0 0 62.5n 0 62.6n {vdd} 64.5n {vdd} 64.6n 0)
rwl15 wlsource15 wl15 200

.csparam supply = {vdd}

.control
set num_threads=1
save i(vdd) i(vevenbl) i(vevenblb) i(voddbl) i(voddblb)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xarray.q_{$r}_{$c} xarray.qb_{$r}_{$c}
  end
end
* Gear, because the trapezoidal rule rang in the held tail by tens of microamps from one
* point to the next, and the tail average kept a few nanoamps of that ringing.
option method=gear
tran 1n 150n

* every cell must hold a full state
let weakest = supply
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let held = abs(v(xarray.q_{$r}_{$c}) - v(xarray.qb_{$r}_{$c}))
    let held_end = held[length(held) - 1]
    if held_end < weakest
      let weakest = held_end
    end
  end
end
echo "weakest cell holds $&weakest V"
if weakest < 0.9 * supply
  echo "a cell is not held, so no leakage figure"
  quit 1
end

* array current over the last 50 ns, per bit
let array = -(i(vdd) + i(vevenbl) + i(vevenblb) + i(voddbl) + i(voddblb))
meas tran array_current avg array from=100n to=150n
let leakage_per_bit_pa = 1e12 * array_current / 256
echo "leakage_per_bit_pa = $&leakage_per_bit_pa"
.endc
