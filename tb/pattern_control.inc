* JURAM pattern run and its figures

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* status bits and the nodes of the bitline figures
save v(vdd) v(done) v(chk) v(good0) v(good1) v(good2) v(good3) v(good4) v(good5) v(good6) v(good7) v(good8) v(good9)
save v(xmacro.se_i) v(xmacro.wl_en_i)
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.bl{$column}) v(xmacro.blb{$column})
end
* each deck sets its length and largest step
tran 100p $&run_stop 0 $&max_step

* count the good bits, only once the run is done
let last = length(time) - 1
let half = v(vdd)[last] / 2
let count = 1 * (v(good0)[last] gt half) + 2 * (v(good1)[last] gt half) + 4 * (v(good2)[last] gt half) + 8 * (v(good3)[last] gt half) + 16 * (v(good4)[last] gt half) + 32 * (v(good5)[last] gt half) + 64 * (v(good6)[last] gt half) + 128 * (v(good7)[last] gt half) + 256 * (v(good8)[last] gt half) + 512 * (v(good9)[last] gt half)
if v(done)[last] gt half
  echo "good_bits = $&count"
else
  echo "the pattern did not finish"
end

* bitlines for the split and precharge figures
wrdata bitlines.txt v(vdd) v(chk) v(xmacro.se_i) v(xmacro.wl_en_i)
+ v(xmacro.bl0) v(xmacro.blb0) v(xmacro.bl1) v(xmacro.blb1) v(xmacro.bl2) v(xmacro.blb2) v(xmacro.bl3) v(xmacro.blb3)
+ v(xmacro.bl4) v(xmacro.blb4) v(xmacro.bl5) v(xmacro.blb5) v(xmacro.bl6) v(xmacro.blb6) v(xmacro.bl7) v(xmacro.blb7)
+ v(xmacro.bl8) v(xmacro.blb8) v(xmacro.bl9) v(xmacro.blb9) v(xmacro.bl10) v(xmacro.blb10) v(xmacro.bl11) v(xmacro.blb11)
+ v(xmacro.bl12) v(xmacro.blb12) v(xmacro.bl13) v(xmacro.blb13) v(xmacro.bl14) v(xmacro.blb14) v(xmacro.bl15) v(xmacro.blb15)
.endc
