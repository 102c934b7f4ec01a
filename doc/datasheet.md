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

Reset asserts at once when `rst_n` falls, and its release passes through a two-flop synchroniser on `CLK4X`, so you may release `rst_n` at any phase of the clock. `ready` then rises on the third rising edge after the release. Until then precharge is on, and `wl_en`, `we` and `se` are low. While idle, precharge stays on. You must hold `req` until it is accepted: a request that is dropped again while `ready` is low is never taken. Read data is valid on `q` 5.365 ns after the accepting edge at ss, 1.08 V and -40 C (`access`), ahead of `ready` at 7.5 ns, and stays until the next read's `se`.

![One write and then one read of word 9 through juram_seq, with q valid 5.365 ns after the read's clock edge (access bench, ss, 1.08 V, -40 C, extracted array)](timing.png)

The diagram is drawn by `make timing-diagram` (`scripts/plot_timing.py`) from `juram_seq` in Icarus, with no gate delays. In the macro benches each sequencer output reaches its pin after the routed sequencer's clock-to-output delay (see Sequencer flow).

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

## Model

`model/juram_model.py` predicts a held cell's leakage from its devices, and `model/margins.py` predicts its read margin, write trip and hold margin. The `model` bench fits both at the corner where it runs, from simulations that it makes there through the kit's models, and needs no other bench's results.

Leakage per device is the sum of four mechanisms: subthreshold current with DIBL, body effect and a temperature-dependent threshold and slope, gate tunnelling through the channel and at the drain edge, GIDL, and junction leakage. Each is fitted on a grid of devices (0.15 to 1.0 um wide, 0.13 to 1.0 um long) and read between grid points in the logarithm of width and length, which carries this kit's reverse short-channel and narrow-width effects. The model takes the cell's sizes from `juram_bitcell` and sums its devices as they are biased in a held cell. The same bench then holds the extracted array in standby and compares. The table is from the CI run of a clean clone of 3dfb0e1 (see Bench run times).

| Corner | Model | Extracted array | Error | Limit |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 23.39 pA | 23.35 pA | 0.17% | at most 20% |
| ss, 1.08 V, -40 C | 1.849 pA | 1.861 pA | 0.65% | at most 20% |
| ff, 1.32 V, 85 C | 1125 pA | 1143 pA | 1.55% | at most 20% |
| sf, 1.08 V, -40 C | 7.604 pA | 7.66 pA | 0.74% | at most 20% |
| fs, 1.08 V, 85 C | 326.5 pA | 330.3 pA | 1.14% | at most 20% |

At ff, 85 C the model splits the 1125 pA into 1029 pA of subthreshold current, 94 pA of gate current, 2.2 pA of junction leakage and 0.6 pA of GIDL. At ss and -40 C almost all of it is gate current through the pull-up that is on.

![Leakage per bit of a held cell against temperature at the five corners, from the model](leakage_vs_temperature.png)

The curves and their table (`doc/leakage_vs_temperature.md`) are written by `make sweeps` (`scripts/leakage_vs_temperature.py`).

The margin model fits each margin's mean against supply (a cubic through 0.6, 0.8, 1.0, 1.08, 1.2 and 1.32 V) at -40 C and 85 C. Its sigma comes from each margin's sensitivity to every device's threshold, taken with deterministic 25 mV offsets, and the kit's threshold mismatch coefficient, falling as 1/sqrt(W L) (the kit's ngspice model library, low-voltage MOS mismatch parameters; Pelgrom's law as in the reference thesis, Study and Development of Low Power Consumption SRAMs on 28 nm FD-SOI CMOS Process, section 2.2). Each margin is the smaller of the cell's two sides, as the benches print it. The model's sigma lies between 0.97 and 1.00 of the 200-sample sigma of `margins` and `hold` at every locked point, and a goal holds each ratio between 0.8 and 1.25.

![Read margin, write trip and hold margin against supply at the five corners, -40 C (solid) and 85 C (dashed), mean and mean minus four sigma, from the margin model](margins_vs_supply.png)

A cell fails when a margin falls below zero on either side. Taking the six side margins as independent Gaussians, the model gives the probability that a cell or the 256-bit array fails. At 1.08 V the read margin dominates and the array fails with a probability of at most 1.3e-15 (ff, 85 C). Below about 0.8 V the write trip dominates. The lowest supply at which the array still fails with a probability below 1e-6 is 0.81 V at ss and -40 C, the worst corner.

![Failure probability of a cell and of the 256-bit array against supply, from the margin model](failure_rate.png)

The sweep, with its tables (`doc/failure_rate.md`, `doc/margins_vs_supply.md`), is written by `make failure-sweep` (`scripts/failure_sweep.py`), which is too long for CI. Its last run took 10.6 CPU-minutes on 2026-12-24.

## Sequencer flow

`flow/run_flow.sh` takes `juram_seq` through the kit's stock OpenROAD flow (synthesis, floorplan, placement, clock tree and routing), repaired at the slow and fast corners, and times the routed result with OpenSTA at each corner on its own, with extracted wires and a 5% derate. The clock is 400 MHz with 50 ps of uncertainty, and each macro control must settle within 1.0 ns of the edge that launches it. The figures below are from the `flow` bench in the CI run of 3dfb0e1, which gave the same figures as the design runs of 2026-12-24.

| Figure | Value | Limit |
|---|---|---|
| Worst setup slack, slow and fast | 0.189 ns (output `d[11]`, slow) | at least 0 |
| Worst hold slack, slow and fast | 0.072 ns (synchroniser, fast) | at least 0 |
| Recovery and removal slack of the synchronised reset | 0.587 ns and 0.152 ns | |
| Violations left by the detailed router | 0 | 0 |
| Clock-to-output, clock tree and output buffers included | 0.663 to 0.761 ns slow, 0.422 to 0.480 ns typical, 0.283 to 0.323 ns fast | |

The latest clock-to-output at each corner is written to `tb/seq_delays.inc`, and the co-simulated benches delay every sequencer output by it (slow at 1.08 V, typical at 1.2 V, fast at 1.32 V). The `flow` bench fails when that file no longer matches the routed sequencer.

## Characteristics

Limits are the specification's. Every figure is from the CI run of a clean clone (see Bench run times), which ran `signoff run signoff/juram.toml`, except where a row names another run. Margins are over 200 mismatch samples at 1.08 V, on the schematic cell with the drawn junction areas. "Extracted" means the drawn array's extracted netlist with the periphery on its schematic.

| Characteristic | Condition | Value | Limit | Bench |
|---|---|---|---|---|
| Standby leakage per bit | ff, 1.32 V, 85 C | 1142.5 pA, extracted | at most 400 pA (stretch 150 pA): missed after three attempts | `standby` |
| Leakage against the thin baseline | ff, 1.32 V, 85 C | 0.68 (1152 pA against 1690 pA a held cell) | at most 0.5: missed after three attempts | `baseline` |
| Baseline read margin less JURAM's, mean | tt, 200 samples | +0.87 mV | -5 to 5 mV | `baseline_match` |
| Read margin, mean / sigma / mean - 4 sigma | ss, -40 C | 239.4 / 11.9 / 191.9 mV | mean - 4 sigma at least 60 mV | `margins` |
| | ss, 85 C | 202.6 / 11.9 / 154.9 mV | | |
| | ff, -40 C | 181.8 / 12.1 / 133.3 mV | | |
| | ff, 85 C | 133.1 / 12.3 / 84.1 mV | | |
| | sf, -40 C | 233.9 / 12.0 / 185.9 mV | | |
| | sf, 85 C | 194.3 / 12.0 / 146.3 mV | | |
| | fs, -40 C | 189.2 / 12.0 / 141.4 mV | | |
| | fs, 85 C | 142.6 / 12.1 / 94.2 mV | | |
| Write trip, mean / sigma / mean - 4 sigma | ss, -40 C | 289.4 / 20.3 / 208.4 mV | mean - 4 sigma at least 100 mV | `margins` |
| | ss, 85 C | 342.8 / 19.8 / 263.6 mV | | |
| | ff, -40 C | 380.1 / 19.8 / 300.9 mV | | |
| | ff, 85 C | 439.4 / 20.0 / 359.4 mV | | |
| | sf, -40 C | 292.8 / 20.0 / 212.6 mV | | |
| | sf, 85 C | 346.5 / 19.7 / 267.8 mV | | |
| | fs, -40 C | 376.7 / 20.0 / 296.8 mV | | |
| | fs, 85 C | 435.3 / 19.9 / 355.8 mV | | |
| Hold margin at 0.6 V, mean / sigma / mean - 4 sigma | ss, -40 C | 255.8 / 7.1 / 227.5 mV, above zero | recorded (stretch) | `hold` |
| Held cell current | ff, 1.32 V, 85 C | 1152 pA | recorded | `standby` |
| Read access, clock edge to `q` at half supply | ss, 1.08 V, -40 C | 5.365 ns, extracted, with the routed sequencer's delay | at most 6 ns | `access` |
| Supply power, reads and writes alternating at 100 MHz | tt | 0.154 mW, extracted | at most 0.5 mW | `power` |
| Bits read back right, every word | tt | 512 of 512, extracted | 512 | `pattern_full` |
| Bits read back right, words 0, 7 and 15 | tt, ss, ff, sf, fs | 96 of 96 at each, extracted | 96 | `pattern_corner` |
| | ss, 8 mismatch samples | 96 of 96 in each, extracted | 96 | `pattern_corner` |
| Smallest bitline split at `se` in a checked read | tt / ss / ff / sf / fs | 1167.3 / 1026.6 / 1302.9 / 1049.0 / 1014.0 mV | | `pattern_corner` |
| Bitline difference as `wl_en` rises in a checked read | worst corner (ss) | 0.78 mV | within the 10 mV precharge budget | `pattern_corner` |
| | ss, worst of 8 mismatch samples | 1.34 mV | within the 10 mV precharge budget | `pattern_corner` |
| Sleep current of the whole macro | ff, 1.32 V, 85 C / tt | 708.4 nA / 13.3 nA, extracted | project row, recorded | `sleep` |
| Sense amplifier offset sigma | ss, 200 samples | 6.44 mV | project row: at most 8 mV | `sense` |
| Smallest bitline split in the sense column run | ss, 200 samples | 1008.1 mV, 969.4 mV above 6 sigma | project row: at least 48 mV | `sense` |
| Word-line delay from `wl_en` | ss, with the drawn array's word-line load | 0.462 ns | project row: at most 0.5 ns | `rowdec` |
| Model leakage against the extracted array | tt, ss, ff, sf, fs | at most 1.55% (ff); see Model | at most 20% | `model` |
| Model read margin, mean - 4 sigma, worse of -40 C and 85 C | ss / ff / sf / fs, 1.08 V | 156.0 / 86.6 / 147.7 / 96.4 mV, model | project row: at least 60 mV | `model` |
| Model write trip, mean - 4 sigma, worse of -40 C and 85 C | ss / ff / sf / fs, 1.08 V | 209.6 / 302.2 / 213.8 / 298.0 mV, model | project row: at least 100 mV | `model` |
| Sequencer failures and unknown outputs after reset | Icarus, reset released at 10 phases of the clock | 0 and 0 | 0 and 0 | `sequencer` |
| Routed sequencer: setup slack / hold slack / router violations | slow and fast Liberty, 5% derate | 0.189 ns / 0.072 ns / 0 | at least 0 / at least 0 / 0 | `flow` |
| Array read and write, all 256 cells | tt / ss / ff | 0 wrong bits, smallest split 1185.4 / 966.0 / 1276.6 mV, extracted | 0 | `array` (`signoff/juram_array.toml`) |

The bitlines swing nearly to 0 V in a read, because the cell reads with about 20 uA at ss and the word line is open for 2.5 ns. Precharge then has 5 ns to restore them, and it leaves under 1 mV of difference at the five corners, and at most 1.34 mV in the 8 mismatch samples, as the next word line opens. When `pc_b` releases, its gate kicks both bitlines about 31 to 39 mV above the supply (`precharge_droop_mv` is negative); the kick is common to both lines, so the sense amplifier does not see it.

## Bench run times

You can read what each bench costs in the CI run of a clean clone of commit 3dfb0e1 on 2026-12-25 (`.ci/run` with an empty HOME, 8 cores, one ngspice thread a run). Times come from the run folders that `signoff run` writes; a run's time is from its deck being written to its log closing, with the runs sharing the cores, so it is close to its CPU time.

| Bench | Runs | Sum of run times | Wall time of the bench |
|---|---|---|---|
| `pattern_corner` | 5 corners and 8 samples at ss, 245 ns each, steps up to 200 ps | 94.6 min | 17.5 min |
| `pattern_full` | tt, 985 ns | 26.5 min | 26.5 min |
| `margins` | 8 points of 200 samples, read and write | 20.0 min | 3.5 min |
| `sense` | ss, 200 samples | 14.4 min | 2.9 min |
| `array` (`signoff/juram_array.toml`) | tt, ss, ff, 256 cells written twice and read | 12.1 min | 4.1 min |
| `model` | 5 corners | 6.5 min | 2.9 min |
| `power` | tt, 195 ns | 6.2 min | 6.2 min |
| `sleep` | ff and tt | 5.5 min | 3.6 min |
| `access` | ss, 85 ns | 3.0 min | 3.0 min |
| `baseline_match` | tt, 200 samples | 2.0 min | 0.4 min |
| `flow` | the stock flow on two threads, timing at three corners | 1.4 min | 1.4 min |
| `hold` | ss, 200 samples | 1.3 min | 0.3 min |
| `standby` | ff | 1.2 min | 1.2 min |
| `rowdec` | 5 corners | 0.8 min | 0.5 min |
| `baseline`, `cell_leakage`, `sequencer`, `rules` | one each | under 0.1 min each | |

The three planted faults of `signoff/juram.toml` took 175 s (the cell fault reruns `model` at ss, ff, sf and fs), and the layout fault of `signoff/juram_array.toml` 5 s.

The whole run took 39 min 22 s of wall time and 207 min 57 s of user time (3 min 13 s system), and ended with exit code 0: SIGNOFF OPEN for `juram` and for `juram_array`, with every open item on the pending list. The aims of 180 CPU-minutes and 30 minutes of wall time are missed. The co-simulated benches take 130 of the 208 CPU-minutes, and their time is set by the co-simulation's events, not by the step limit (design notes, "The pattern benches' time is in the co-simulation's events"). `pattern_full`, one run of 26.5 minutes, sets the wall time. Every bench took about a fifth less time than in the CI run of 640caab (239 CPU-minutes), with the same step limits in the pattern benches, so the user time of a run also varies with the state of the machine.
