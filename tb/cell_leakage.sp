* JURAM held-cell leakage against gate length

* Each device of a held cell is copied at the cell's own width, biased as it is held
* (word line low, bitlines and the 1 node at the supply), and swept in length.
.param len=0.13u

* pull-down off, drain at the 1 node
xpdoff  dpdoff 0      0      0      sg13_lv_nmos w=0.28u l={len}
vpdoff  dpdoff 0 {vdd}
* pull-down on, gate at the 1 node
xpdon   0      gpdon  0      0      sg13_lv_nmos w=0.28u l={len}
vpdon   gpdon  0 {vdd}
* access off, bitline over the 0 node
xatoff  datoff 0      0      0      sg13_lv_nmos w=0.2u l={len}
vatoff  datoff 0 {vdd}
* access off, bitline and 1 node both high
xathigh dathigh 0     dathigh 0     sg13_lv_nmos w=0.2u l={len}
vathigh dathigh 0 {vdd}
* pull-up off, drain at the 0 node
xpuoff  0      gpuoff gpuoff gpuoff sg13_lv_pmos w=0.3u l={len}
vpuoff  gpuoff 0 {vdd}
* pull-up on, gate at the 0 node
xpuon   dpuon  0      dpuon  dpuon  sg13_lv_pmos w=0.3u l={len}
vpuon   dpuon  0 {vdd}
* drive, gate and drain at the supply
xndrive dndrive dndrive 0    0      sg13_lv_nmos w=0.2u l={len}
vndrive dndrive 0 {vdd}
xpdrive 0      0      spdrive spdrive sg13_lv_pmos w=0.3u l={len}
vpdrive spdrive 0 {vdd}

* the cell itself, written to q = 0 and then held
xcell bl blb wl q qb cellvdd 0 cellvdd 0 juram_bitcell
vcell cellvdd 0 {vdd}
vbl  bl  0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
vblb blb 0 {vdd}
vwl  wl  0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

.csparam supply = {vdd}

.control
set num_threads=1

* magnitudes in pA, by mechanism
* sweep the length
foreach length 0.13e-6 0.15e-6 0.18e-6 0.2e-6 0.25e-6 0.3e-6 0.4e-6 0.5e-6 0.7e-6 1.0e-6
  alterparam len = $length
  reset
  op
  let l_um = $length * 1e6
  let sub = 1e12 * abs(@n.xpdoff.nsg13_lv_nmos[ids])
  let gat = 1e12 * abs((@n.xpdoff.nsg13_lv_nmos[igs] + @n.xpdoff.nsg13_lv_nmos[igd] + @n.xpdoff.nsg13_lv_nmos[igb]))
  let gid = 1e12 * abs((@n.xpdoff.nsg13_lv_nmos[igidl] + @n.xpdoff.nsg13_lv_nmos[igisl]))
  let jun = 1e12 * abs((@n.xpdoff.nsg13_lv_nmos[ijs] + @n.xpdoff.nsg13_lv_nmos[ijd]))
  echo "sweep l_um=$&l_um role=pulldown_off sub=$&sub gate=$&gat gidl=$&gid junction=$&jun"
  let gat = 1e12 * abs((@n.xpdon.nsg13_lv_nmos[igs] + @n.xpdon.nsg13_lv_nmos[igd] + @n.xpdon.nsg13_lv_nmos[igb]))
  echo "sweep l_um=$&l_um role=pulldown_on sub=0 gate=$&gat gidl=0 junction=0"
  let sub = 1e12 * abs(@n.xatoff.nsg13_lv_nmos[ids])
  let gat = 1e12 * abs((@n.xatoff.nsg13_lv_nmos[igs] + @n.xatoff.nsg13_lv_nmos[igd] + @n.xatoff.nsg13_lv_nmos[igb]))
  let gid = 1e12 * abs((@n.xatoff.nsg13_lv_nmos[igidl] + @n.xatoff.nsg13_lv_nmos[igisl]))
  let jun = 1e12 * abs((@n.xatoff.nsg13_lv_nmos[ijs] + @n.xatoff.nsg13_lv_nmos[ijd]))
  echo "sweep l_um=$&l_um role=access_off sub=$&sub gate=$&gat gidl=$&gid junction=$&jun"
  let gat = 1e12 * abs((@n.xathigh.nsg13_lv_nmos[igs] + @n.xathigh.nsg13_lv_nmos[igd] + @n.xathigh.nsg13_lv_nmos[igb]))
  let gid = 1e12 * abs((@n.xathigh.nsg13_lv_nmos[igidl] + @n.xathigh.nsg13_lv_nmos[igisl]))
  let jun = 1e12 * abs((@n.xathigh.nsg13_lv_nmos[ijs] + @n.xathigh.nsg13_lv_nmos[ijd]))
  echo "sweep l_um=$&l_um role=access_high sub=0 gate=$&gat gidl=$&gid junction=$&jun"
  let sub = 1e12 * abs(@n.xpuoff.nsg13_lv_pmos[ids])
  let gat = 1e12 * abs((@n.xpuoff.nsg13_lv_pmos[igs] + @n.xpuoff.nsg13_lv_pmos[igd] + @n.xpuoff.nsg13_lv_pmos[igb]))
  let gid = 1e12 * abs((@n.xpuoff.nsg13_lv_pmos[igidl] + @n.xpuoff.nsg13_lv_pmos[igisl]))
  let jun = 1e12 * abs((@n.xpuoff.nsg13_lv_pmos[ijs] + @n.xpuoff.nsg13_lv_pmos[ijd]))
  echo "sweep l_um=$&l_um role=pullup_off sub=$&sub gate=$&gat gidl=$&gid junction=$&jun"
  let gat = 1e12 * abs((@n.xpuon.nsg13_lv_pmos[igs] + @n.xpuon.nsg13_lv_pmos[igd] + @n.xpuon.nsg13_lv_pmos[igb]))
  echo "sweep l_um=$&l_um role=pullup_on sub=0 gate=$&gat gidl=0 junction=0"
  let idn = 1e6 * abs(i(vndrive))
  let idp = 1e6 * abs(i(vpdrive))
  echo "sweep l_um=$&l_um drive_n_ua=$&idn drive_p_ua=$&idp"
end

* held cell, total and by device
tran 0.1n 60n
let cell = -1e12 * (i(vcell) + i(vbl) + i(vblb))
meas tran cell_leakage_pa avg cell from=10n to=60n
meas tran q_held find v(q) at=60n
meas tran qb_held find v(qb) at=60n
let held = qb_held - q_held
if held < 0.9 * supply
  echo "cell not held: q = $&q_held, qb = $&qb_held"
  quit 1
end
let pul = 1e12 * abs(@n.xcell.xpul.nsg13_lv_pmos[ids])
let pdr = 1e12 * abs(@n.xcell.xpdr.nsg13_lv_nmos[ids])
let atl = 1e12 * abs(@n.xcell.xatl.nsg13_lv_nmos[ids])
echo "held channel pullup_off=$&pul pulldown_off=$&pdr access_off=$&atl"
.endc
