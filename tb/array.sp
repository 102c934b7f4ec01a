* JURAM array read and write

* A checkerboard (0x5555 in even rows) is written into all 256 cells through the
* bitlines, every row is read back by the sign of its bitline split, and then the same
* is done with the inverse. Each 5 ns cycle handles one row: data or precharge from
* 0.2 ns, word line from 1 to 2.5 ns, split sampled at 2.45 ns.
*
* cycles  0-15  write the checkerboard, rows 0 to 15
* cycles 16-31  read it
* cycles 32-47  write the inverse
* cycles 48-63  read it

.include spice/juram_array.sp
.include tb/juram_bench_inverter.inc

vdd vdd 0 {vdd}

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 vdd 0 juram_array

* bitline driver, an inverter that can let go of its line
.subckt array_line_driver in out en en_b vdd vss
xp1 p1  en_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp2 out in   p1  vdd sg13_lv_pmos w=1.2u l=0.13u
xn2 out in   n1  vss sg13_lv_nmos w=0.8u l=0.13u
xn1 n1  en   vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends

* word-line driver, as in the row decoder
.subckt array_wl_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1.6u l=0.2u
xn out in vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends

* release the bitlines while a read's word line is on
* en is low only in read cycles, from 1 to 4 ns, so a NAND of the two sources makes it.
vread_phase read_phase 0 pulse(0 {vdd} 80.1n 0.1n 0.1n 79.9n 160n)
vevaluate evaluate 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.9n 5n)
xnand_p1 en read_phase vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnand_p2 en evaluate   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnand_n1 en read_phase nand_n vdd sg13_lv_nmos w=0.6u l=0.13u
xnand_n2 nand_n evaluate 0 0 sg13_lv_nmos w=0.6u l=0.13u
xen_b en en_b vdd 0 juram_bench_inverter

* data, one waveform for each parity of row and column
* A driver input high pulls its line low. data_x is high in odd rows of the checkerboard
* write and even rows of the inverse; data_y the other way round. Both are low in reads,
* so every line precharges to the supply.
vdata_x data_x 0 pwl(0 0 5.2n 0 5.3n {vdd} 10.2n {vdd} 10.3n 0 15.2n 0 15.3n {vdd} 20.2n {vdd}
+ 20.3n 0 25.2n 0 25.3n {vdd} 30.2n {vdd} 30.3n 0 35.2n 0 35.3n {vdd} 40.2n {vdd}
+ 40.3n 0 45.2n 0 45.3n {vdd} 50.2n {vdd} 50.3n 0 55.2n 0 55.3n {vdd} 60.2n {vdd}
+ 60.3n 0 65.2n 0 65.3n {vdd} 70.2n {vdd} 70.3n 0 75.2n 0 75.3n {vdd} 80.2n {vdd}
+ 80.3n 0 160.2n 0 160.3n {vdd} 165.2n {vdd} 165.3n 0 170.2n 0 170.3n {vdd} 175.2n {vdd}
+ 175.3n 0 180.2n 0 180.3n {vdd} 185.2n {vdd} 185.3n 0 190.2n 0 190.3n {vdd} 195.2n {vdd}
+ 195.3n 0 200.2n 0 200.3n {vdd} 205.2n {vdd} 205.3n 0 210.2n 0 210.3n {vdd} 215.2n {vdd}
+ 215.3n 0 220.2n 0 220.3n {vdd} 225.2n {vdd} 225.3n 0 230.2n 0 230.3n {vdd} 235.2n {vdd}
+ 235.3n 0)
vdata_y data_y 0 pwl(0 0 0.2n 0 0.3n {vdd} 5.2n {vdd} 5.3n 0 10.2n 0 10.3n {vdd} 15.2n {vdd}
+ 15.3n 0 20.2n 0 20.3n {vdd} 25.2n {vdd} 25.3n 0 30.2n 0 30.3n {vdd} 35.2n {vdd}
+ 35.3n 0 40.2n 0 40.3n {vdd} 45.2n {vdd} 45.3n 0 50.2n 0 50.3n {vdd} 55.2n {vdd}
+ 55.3n 0 60.2n 0 60.3n {vdd} 65.2n {vdd} 65.3n 0 70.2n 0 70.3n {vdd} 75.2n {vdd}
+ 75.3n 0 165.2n 0 165.3n {vdd} 170.2n {vdd} 170.3n 0 175.2n 0 175.3n {vdd} 180.2n {vdd}
+ 180.3n 0 185.2n 0 185.3n {vdd} 190.2n {vdd} 190.3n 0 195.2n 0 195.3n {vdd} 200.2n {vdd}
+ 200.3n 0 205.2n 0 205.3n {vdd} 210.2n {vdd} 210.3n 0 215.2n 0 215.3n {vdd} 220.2n {vdd}
+ 220.3n 0 225.2n 0 225.3n {vdd} 230.2n {vdd} 230.3n 0 235.2n 0 235.3n {vdd} 240.2n {vdd}
+ 240.3n 0)

* bl of even columns and blb of odd ones take data_x, the others data_y
xdrive_bl0 data_x bl0 en en_b vdd 0 array_line_driver
xdrive_blb0 data_y blb0 en en_b vdd 0 array_line_driver
xdrive_bl1 data_y bl1 en en_b vdd 0 array_line_driver
xdrive_blb1 data_x blb1 en en_b vdd 0 array_line_driver
xdrive_bl2 data_x bl2 en en_b vdd 0 array_line_driver
xdrive_blb2 data_y blb2 en en_b vdd 0 array_line_driver
xdrive_bl3 data_y bl3 en en_b vdd 0 array_line_driver
xdrive_blb3 data_x blb3 en en_b vdd 0 array_line_driver
xdrive_bl4 data_x bl4 en en_b vdd 0 array_line_driver
xdrive_blb4 data_y blb4 en en_b vdd 0 array_line_driver
xdrive_bl5 data_y bl5 en en_b vdd 0 array_line_driver
xdrive_blb5 data_x blb5 en en_b vdd 0 array_line_driver
xdrive_bl6 data_x bl6 en en_b vdd 0 array_line_driver
xdrive_blb6 data_y blb6 en en_b vdd 0 array_line_driver
xdrive_bl7 data_y bl7 en en_b vdd 0 array_line_driver
xdrive_blb7 data_x blb7 en en_b vdd 0 array_line_driver
xdrive_bl8 data_x bl8 en en_b vdd 0 array_line_driver
xdrive_blb8 data_y blb8 en en_b vdd 0 array_line_driver
xdrive_bl9 data_y bl9 en en_b vdd 0 array_line_driver
xdrive_blb9 data_x blb9 en en_b vdd 0 array_line_driver
xdrive_bl10 data_x bl10 en en_b vdd 0 array_line_driver
xdrive_blb10 data_y blb10 en en_b vdd 0 array_line_driver
xdrive_bl11 data_y bl11 en en_b vdd 0 array_line_driver
xdrive_blb11 data_x blb11 en en_b vdd 0 array_line_driver
xdrive_bl12 data_x bl12 en en_b vdd 0 array_line_driver
xdrive_blb12 data_y blb12 en en_b vdd 0 array_line_driver
xdrive_bl13 data_y bl13 en en_b vdd 0 array_line_driver
xdrive_blb13 data_x blb13 en en_b vdd 0 array_line_driver
xdrive_bl14 data_x bl14 en en_b vdd 0 array_line_driver
xdrive_blb14 data_y blb14 en en_b vdd 0 array_line_driver
xdrive_bl15 data_y bl15 en en_b vdd 0 array_line_driver
xdrive_blb15 data_x blb15 en en_b vdd 0 array_line_driver

* word lines, one 1.5 ns pulse per row in each 80 ns phase
* Each source is the inverse of its line.
vwl0 wl_in0 0 pulse({vdd} 0 1n 0.1n 0.1n 1.4n 80n)
xwl0 wl_in0 wl0 vdd 0 array_wl_driver
vwl1 wl_in1 0 pulse({vdd} 0 6n 0.1n 0.1n 1.4n 80n)
xwl1 wl_in1 wl1 vdd 0 array_wl_driver
vwl2 wl_in2 0 pulse({vdd} 0 11n 0.1n 0.1n 1.4n 80n)
xwl2 wl_in2 wl2 vdd 0 array_wl_driver
vwl3 wl_in3 0 pulse({vdd} 0 16n 0.1n 0.1n 1.4n 80n)
xwl3 wl_in3 wl3 vdd 0 array_wl_driver
vwl4 wl_in4 0 pulse({vdd} 0 21n 0.1n 0.1n 1.4n 80n)
xwl4 wl_in4 wl4 vdd 0 array_wl_driver
vwl5 wl_in5 0 pulse({vdd} 0 26n 0.1n 0.1n 1.4n 80n)
xwl5 wl_in5 wl5 vdd 0 array_wl_driver
vwl6 wl_in6 0 pulse({vdd} 0 31n 0.1n 0.1n 1.4n 80n)
xwl6 wl_in6 wl6 vdd 0 array_wl_driver
vwl7 wl_in7 0 pulse({vdd} 0 36n 0.1n 0.1n 1.4n 80n)
xwl7 wl_in7 wl7 vdd 0 array_wl_driver
vwl8 wl_in8 0 pulse({vdd} 0 41n 0.1n 0.1n 1.4n 80n)
xwl8 wl_in8 wl8 vdd 0 array_wl_driver
vwl9 wl_in9 0 pulse({vdd} 0 46n 0.1n 0.1n 1.4n 80n)
xwl9 wl_in9 wl9 vdd 0 array_wl_driver
vwl10 wl_in10 0 pulse({vdd} 0 51n 0.1n 0.1n 1.4n 80n)
xwl10 wl_in10 wl10 vdd 0 array_wl_driver
vwl11 wl_in11 0 pulse({vdd} 0 56n 0.1n 0.1n 1.4n 80n)
xwl11 wl_in11 wl11 vdd 0 array_wl_driver
vwl12 wl_in12 0 pulse({vdd} 0 61n 0.1n 0.1n 1.4n 80n)
xwl12 wl_in12 wl12 vdd 0 array_wl_driver
vwl13 wl_in13 0 pulse({vdd} 0 66n 0.1n 0.1n 1.4n 80n)
xwl13 wl_in13 wl13 vdd 0 array_wl_driver
vwl14 wl_in14 0 pulse({vdd} 0 71n 0.1n 0.1n 1.4n 80n)
xwl14 wl_in14 wl14 vdd 0 array_wl_driver
vwl15 wl_in15 0 pulse({vdd} 0 76n 0.1n 0.1n 1.4n 80n)
xwl15 wl_in15 wl15 vdd 0 array_wl_driver

.csparam supply = {vdd}

.options klu

.control
set num_threads=1
save vdd en
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save bl{$column} blb{$column}
end
tran 200p 321n

let last = length(time) - 1
if time[last] lt 320.9e-9
  echo "transient stopped early"
  quit 1
end

* sample every read, signed so that a right read is positive
* Every result starts at -10 V, since a failed meas keeps its last value.
let wrong = 0
let smallest = 10
let reads = 0
foreach phase 16 48
  let row = 0
  while row lt 16
    let sample = ($phase + row) * 5e-9 + 2.45e-9
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let high = -10
      let low = -10
      meas tran high find v(bl{$column}) at=$&sample > /dev/null
      meas tran low find v(blb{$column}) at=$&sample > /dev/null
      if (high lt -5) | (low lt -5)
        echo "no sample of column $column at $&sample"
        quit 1
      end
      let one = ((row + $column) % 2) eq 0
      if $phase eq 48
        let one = 1 - one
      end
      let split = high - low
      if one eq 0
        let split = low - high
      end
      if split le 0
        let wrong = wrong + 1
      end
      if split lt smallest
        let smallest = split
      end
      let reads = reads + 1
    end
    let row = row + 1
  end
end
echo "reads = $&reads"
if reads ne 512
  echo "expected 512 reads"
  quit 1
end
let smallest_split_mv = 1000 * smallest
echo "wrong_bits = $&wrong"
echo "smallest_split_mv = $&smallest_split_mv"
.endc
