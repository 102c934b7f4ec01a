# JURAM datasheet

JURAM is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2, built from `sg13_lv` devices for a 1.2 V supply (1.08 V to 1.32 V, -40 C to 85 C). It holds the packet buffer of a low-power radio while the radio sleeps, so its first figure is standby leakage per bit. The 6T cell uses gate length as a sizing variable: a long pull-up, and NMOS devices kept at the minimum length because this kit's NMOS leak more as they get longer.

The array is drawn (`layout/juram_array.py`) and every figure that includes it comes from its extracted netlist, with the periphery on its schematic and estimated wire loads. The cell benches use the schematic cell with the drawn junction areas. Each figure names the bench and corner that gave it. Benches are run with `signoff sim signoff/juram.toml BENCH --corner CORNER`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V supply of the array, periphery and control buffers |
| `pc_b` | in | precharge, active low |
| `wl_en` | in | word-line enable |
| `we` | in | write enable |
| `se` | in | sense enable; `q` changes only while it is high |
| `a[3:0]` | in | word address |
| `d[15:0]` | in | write data |
| `q[15:0]` | out | read data, held between reads |

You drive these pins from the sequencer `juram_seq`, which steps on both edges of a 400 MHz clock (`CLK4X`).

| `juram_seq` port | Direction | Function |
|---|---|---|
| `clk` | in | `CLK4X`, 400 MHz |
| `rst_n` | in | asynchronous reset, active low |
| `req`, `wr` | in | request, and write (1) or read (0) |
| `addr[3:0]`, `din[15:0]` | in | address and write data |
| `ready` | out | a request is accepted when `req` and `ready` are both high at a rising `clk` edge |
| `pc_b`, `wl_en`, `we`, `se`, `a[3:0]`, `d[15:0]` | out | macro pins |

## Timing

A cycle is 10 ns. Times are from the rising `CLK4X` edge that accepts the request.

| Time (ns) | `CLK4X` | Read | Write |
|---|---|---|---|
| 0 | rises | `a`, `d` taken, `pc_b` high (precharge off) | the same |
| 1.25 | falls | `wl_en` high | `wl_en` and `we` high |
| 3.75 | falls | `wl_en` low, `se` high | `wl_en` and `we` low |
| 5 | rises | `pc_b` low (precharge on) | `pc_b` low |
| 6.25 | falls | `se` low | |
| 7.5 | rises | `ready` high | `ready` high |
| 10 | rises | next request accepted | next request accepted |

After reset, `ready` is low until the first rising edge after `rst_n` is released, precharge is on, and `wl_en`, `we` and `se` are low. While idle, precharge stays on. You must hold `req` until it is accepted: a request that is dropped again while `ready` is low is never taken. Read data is valid on `q` at 7.5 ns and stays until the next read's `se`.

## Sleep

While the radio sleeps you stop `CLK4X` and leave every pin at its idle level: precharge on, `wl_en`, `we` and `se` low. The array then holds its data on the full supply. The `sleep` bench holds the whole macro this way with a checkerboard in the array, and splits its supply current by block.

| Block | ff, 1.32 V, 85 C | tt, 1.2 V, 27 C |
|---|---|---|
| array (cells' own supply and n-well) | 183.4 nA | 5.02 nA |
| precharge, with the bitline leakage of cells, write drivers and sense amplifiers | 202.3 nA | 3.28 nA |
| sense amplifiers | 132.8 nA | 1.96 nA |
| control buffers | 128.0 nA | 1.79 nA |
| row decoder | 53.2 nA | 1.13 nA |
| write drivers | 8.8 nA | 0.11 nA |
| whole macro | 708.5 nA (2.77 nA a bit) | 13.3 nA (52 pA a bit) |

The array alone, as the specification defines standby leakage (every word line low and the bitlines at the supply), draws 1148 pA a bit at ff (`standby`); in the macro its bitline share is drawn through the precharge devices. The periphery draws about 60% of the sleep current at ff. The figures are from the extracted array with the periphery on its schematic.

## Cell

| Device | W/L (um) | Reason |
|---|---|---|
| pull-up, PMOS | 0.3/0.45 | a longer or narrower one lowers the tt read margin below what a thin baseline can be matched to |
| pull-down, NMOS | 0.25/0.13 | the narrowest that keeps that read margin; longer NMOS leak more |
| access, NMOS | 0.2/0.13 | the least-leaking NMOS width (narrow-width effect) |

The sizing ratio Gamma = (W/L of access)^2 / ((W/L of pull-up)(W/L of pull-down)) of the reference thesis (Study and Development of Low Power Consumption SRAMs on 28 nm FD-SOI CMOS Process, section 3.3.3) is 1.85, with the pull-down stronger than the access device and the access device stronger than the pull-up. The sizing is the second of the recorded attempts on the leakage rows (`doc/attempts/leakage_2.md`).

![Held device current against gate length at ff, 1.32 V, 85 C](cell_leakage.png)

The curves come from the `cell_leakage` bench at ff (plotted by `scripts/plot_cell_leakage.py`) and were taken with the first cell's widths. The held cell now draws 1152 pA at ff, 1.32 V and 85 C: 461 pA through the pull-down that is off, 423 pA through the access device on its 0 side, 163 pA through the pull-up that is off, and the rest as gate current. It draws 24.4 pA at tt, 1.2 V and 27 C.

## Layout

The cell is drawn under the kit's ordinary logic rules, 3.21 by 1.52 um (4.88 um2). The word line runs on poly across the cell and is strapped on Metal3, the bitlines run on Metal2, vdd on Metal2 and vss on Metal3. The array tiles the cell 16 by 16, mirrored about both axes, with a tie row below row 0, between rows 7 and 8 and above row 15. Each tie row holds substrate ties on `vsub` and n-well ties on `vnw`, apart from the cells' source lines `vss` and `vdd`, so that a later retention supply can move the sources alone. The macro joins them today. The array is 51.36 by 28.40 um, and 53.82 by 28.40 um (1528.5 um2) with its supply straps.

![The drawn cell](juram_bitcell_layout.png)

![A corner of the array, with the bottom tie row](juram_array_corner.png)

The pictures are drawn by `layout/plot_layout.py` from the GDS that `make layout` writes. The extraction gives 8.5 to 8.8 fF of wiring a bitline and about 20 fF a word line. `signoff run signoff/juram_array.toml` finds zero DRC errors and an LVS match, and `make rules` finds no LU.b or wide-metal violation.

## Characteristics

Limits are the specification's. Margins are over 200 mismatch samples at 1.08 V.

| Characteristic | Condition | Value | Limit | Bench |
|---|---|---|---|---|
| Standby leakage per bit | ff, 1.32 V, 85 C | 1194 pA | at most 400 pA (stretch 150 pA) | `standby` |
| Leakage against the thin baseline | ff, 1.32 V, 85 C | 0.70 (1198 pA against 1705 pA) | at most 0.5 | `baseline` |
| Read margin, mean / sigma / mean - 4 sigma | ss, -40 C | 242.6 / 11.5 / 196.7 mV | mean - 4 sigma at least 60 mV | `margins` |
| | ss, 85 C | 206.5 / 11.5 / 160.5 mV | | |
| | ff, -40 C | 186.3 / 11.7 / 139.7 mV | | |
| | ff, 85 C | 138.6 / 11.7 / 91.6 mV | | |
| | sf, -40 C | 237.0 / 11.6 / 190.6 mV | | |
| | sf, 85 C | 198.1 / 11.5 / 152.0 mV | | |
| | fs, -40 C | 193.6 / 11.5 / 147.5 mV | | |
| | fs, 85 C | 147.8 / 11.6 / 101.4 mV | | |
| Write trip, mean / sigma / mean - 4 sigma | ss, -40 C | 286.4 / 20.2 / 205.8 mV | mean - 4 sigma at least 100 mV | `margins` |
| | ss, 85 C | 339.4 / 19.7 / 260.6 mV | | |
| | ff, -40 C | 377.2 / 19.7 / 298.5 mV | | |
| | ff, 85 C | 435.4 / 19.8 / 356.1 mV | | |
| | sf, -40 C | 289.9 / 19.9 / 210.2 mV | | |
| | sf, 85 C | 343.1 / 19.6 / 264.9 mV | | |
| | fs, -40 C | 373.6 / 19.9 / 294.2 mV | | |
| | fs, 85 C | 431.4 / 19.7 / 352.6 mV | | |
| Hold margin at 0.6 V, mean / sigma / mean - 4 sigma | ss, -40 C | 257.1 / 6.5 / 231 mV, above zero | recorded (stretch) | `hold` |
| Read access, clock edge to `q` at half supply | ss, 1.08 V, -40 C | 5.04 ns | at most 6 ns | `access` |
| Supply power, reads and writes alternating at 100 MHz | tt | 0.146 mW | at most 0.5 mW | `power` |
| Bits read back right, every word | tt | 512 of 512 | 512 | `pattern_full` |
| Bits read back right, words 0, 7 and 15 | tt, ss, ff, sf, fs | 96 of 96 at each | 96 | `pattern_corner` |
| | ss, 8 mismatch samples | 96 of 96 in each | 96 | `pattern_corner` |
| Smallest bitline split at `se` in a checked read | tt / ss / ff / sf / fs | 1181 / 1051 / 1310 / 1063 / 1031 mV | | `pattern_corner` |
| Bitline difference as `wl_en` rises in a checked read | worst corner (ff) | 0.44 mV | within the 10 mV precharge budget | `pattern_corner` |
| | ss, worst of 8 mismatch samples | 1.28 mV | within the 10 mV precharge budget | `pattern_corner` |
| Sense amplifier offset sigma | ss, 200 samples | 6.45 mV | project row: at most 8 mV | `sense` |
| Word-line delay from `wl_en` | ss | 0.41 ns | project row: at most 0.5 ns | `rowdec` |

The bitlines swing nearly to 0 V in a read, because the cell reads with about 20 uA at ss and the word line is open for 2.5 ns. Precharge then has 5 ns to restore them, and it leaves under 1 mV of difference at the five corners, and at most 1.28 mV in the 8 mismatch samples, as the next word line opens. When `pc_b` releases, its gate kicks both bitlines about 35 to 42 mV above the supply (`precharge_droop_mv` is negative); the kick is common to both lines, so the sense amplifier does not see it.

## Bench run times

Wall times of the design runs on 8 cores, each shared with other simulations (one ngspice thread a run).

| Bench | Runs | Wall time |
|---|---|---|
| `pattern_full` | tt, 980 ns | 39 min 25 s, with four other simulations running |
| `pattern_corner` | 5 corners and 8 samples at ss, 240 ns each, 4 at a time | 34 min 12 s (9 min for one run) |
| `sense` | ss, 200 samples, 2 at a time | 49 min 56 s |
| `margins` | 8 points of 200 samples, 3 at a time | 9 min 6 s |
| `power` | tt, 190 ns | 7 min 56 s |
| `access` | ss, 80 ns | 3 min 7 s |
| `baseline_match` | tt, 200 samples, 3 at a time | 50 s |
| `hold` | ss, 200 samples, 3 at a time | 48 s |
| `rowdec` | 5 corners | 53 s |
| `standby` | ff | 29 s |
| `baseline` | ff | 1 s |
| `sequencer` | Icarus | under 1 s |

The whole CI run, `.ci/run` on a clean clone of commit 01dad9b with an empty HOME and 8 cores, took 36 min 25 s of wall time and 263 CPU-minutes. Of that, `signoff run` spent 35 min 46 s on the benches (2146 s) and 14 s on the two planted faults; every figure it printed, and the splits and residuals of `pattern_corner`, match the figures of this datasheet.
