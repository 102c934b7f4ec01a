* JURAM 64-word macro, 50 ns slice

.include spice/juram64_macro.sp
.include tb/juram64_cosim.inc
.model juram_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern64_corner.vvp"] delay={logic_delay}

* reset pulse after power-up
vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 3n 0 3.05n {vdd})

* match the pattern benches' solver
.options klu reltol=5e-3

.control
set num_threads=1

* save what the three-word pattern bench saves
save v(vdd) v(done) v(chk) v(good0) v(good1) v(good2) v(good3) v(good4) v(good5) v(good6) v(good7) v(good8) v(good9)
save v(xmacro.se_i) v(xmacro.wl_en_i) v(xmacro.wl0) v(xmacro.wl1)
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.bl{$column}) v(xmacro.blb{$column})
end

* run the slice with the pattern bench's steps
tran 100p 50n 0 200p
rusage all

* show that the first writes reached the array
meas tran wl0_peak max v(xmacro.wl0)
meas tran wl1_peak max v(xmacro.wl1)
meas tran bl0_low min v(xmacro.bl0) from=10n to=50n
meas tran blb0_low min v(xmacro.blb0) from=10n to=50n
.endc
