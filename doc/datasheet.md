# JURAM datasheet

JURAM is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2, built from `sg13_lv` devices for a 1.2 V supply (1.08 V to 1.32 V, -40 C to 85 C). It holds the packet buffer of a low-power radio while the radio sleeps, so its first figure is standby leakage per bit. The 6T cell uses gate length as a sizing variable: a long pull-up, and NMOS devices kept at the minimum length because this kit's NMOS leak more as they get longer.

The array is drawn (`layout/juram_array.py`) and every figure that includes it comes from its extracted netlist, with the periphery on its schematic and estimated wire loads. The cell benches use the schematic cell with the drawn junction areas. Each figure names the bench and corner that gave it. Benches are run with `signoff sim signoff/juram.toml BENCH --corner CORNER`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V supply of the array, periphery and control buffers; the gated periphery rail `vddp` and the cells' source line `vssa` are inner nets |
| `pc_b` | in | precharge, active low |
| `wl_en` | in | word-line enable |
| `we` | in | write enable |
| `se` | in | sense enable; `q` changes only while it is high |
| `a[3:0]` | in | word address |
| `d[15:0]` | in | write data |
| `slp` | in | retention, active high; see Retention |
| `q[15:0]` | out | read data, held between reads; low from power-up; through retention it keeps the last read at ss and sf, so it is valid only after the first read after a wake-up. The read access holds with one sg13g2_inv_1 and 5 fF of wire on each `q`; a heavier load lengthens it |

You drive these pins from the sequencer `juram_seq`, which steps on both edges of a 400 MHz clock (`CLK4X`).

| `juram_seq` port | Direction | Function |
|---|---|---|
| `clk` | in | `CLK4X`, 400 MHz |
| `rst_n` | in | asynchronous reset, active low |
| `req`, `wr` | in | request, and write (1) or read (0) |
| `addr[3:0]`, `din[15:0]` | in | address and write data |
| `sleep` | in | asks for retention; sampled only at a rising edge where `ready` is high and no request is taken |
| `ready` | out | a request is accepted when `req` and `ready` are both high at a rising `clk` edge |
| `slp`, `pc_b`, `wl_en`, `we`, `se`, `a[3:0]`, `d[15:0]` | out | macro pins |

`juram_seq` has the parameter `WAKE_CYCLES` (4), the rising edges of `CLK4X` from the fall of `slp` to `ready`.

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

Reset asserts at once when `rst_n` falls, and its release passes through a two-flop synchroniser on `CLK4X`, so you may release `rst_n` at any phase of the clock. Reset holds the macro in retention (`slp` high), so it powers up there. The third rising edge after the release samples `sleep`: with `sleep` low it starts the wake-up, and `ready` rises on the seventh rising edge after the release. Until then precharge is on, and `wl_en`, `we` and `se` are low. While idle, precharge stays on. You must hold `req` until it is accepted: a request that is dropped again while `ready` is low is never taken. Read data is valid on `q` 5.496 ns after the accepting edge at ss, 1.08 V and -40 C (`access`), ahead of `ready` at 7.5 ns, and stays until the next read's `se`.

![One write and then one read of word 9 through juram_seq, with q valid 5.496 ns after the read's clock edge (access bench, ss, 1.08 V, -40 C, extracted array)](timing.png)

The diagram is drawn by `make timing-diagram` (`scripts/plot_timing.py`) from `juram_seq` in Icarus, with no gate delays. In the macro benches each sequencer output reaches its pin after the routed sequencer's clock-to-output delay (see Sequencer flow).

## Sleep without retention

If you stop `CLK4X` and leave every pin at its idle level without entering retention (precharge on, `wl_en`, `we`, `se` and `slp` low), the array holds its data on the full supply. The `sleep` bench holds the whole macro this way with a checkerboard in the array, and splits its supply current by block.

| Block | ff, 1.32 V, 85 C | tt, 1.2 V, 27 C |
|---|---|---|
| array (cells' own supply and n-well) | 183.4 nA | 5.02 nA |
| precharge, with the bitline leakage of cells, write drivers and sense amplifiers | 203.5 nA | 3.52 nA |
| control buffers | 151.2 nA | 2.35 nA |
| sense amplifiers | 132.8 nA | 1.96 nA |
| row decoder | 53.2 nA | 1.13 nA |
| header and its hold latch | 13.2 nA | 0.46 nA |
| write drivers | 8.8 nA | 0.11 nA |
| whole macro | 746.1 nA (2.91 nA a bit) | 14.56 nA (56.9 pA a bit) |

The array alone, as the specification defines standby leakage (every word line low and the bitlines at the supply), draws 1142.5 pA a bit at ff (`standby`); in the macro its bitline share is drawn through the precharge devices. At ff the array's own supply draws 25% of the sleep current and the precharge 27%. The figures are from the extracted array with the periphery on its schematic, in the CI run of a clean clone of 4ed5acf (see Bench run times).

## Retention

In retention the macro holds its data at a fraction of the sleep current. You enter it through the sequencer with `sleep`, and the macro then does three things at once. The periphery's rail `vddp` loses its header and is held at 0 V, every word line and the precharge gate are clamped low, and the cells' source line `vssa` is released from `vss` and rises on the array's own leakage through a diode. The bitlines stay at the supply through the precharge, which retention holds on, and the sense amplifiers stay isolated from them. The n-wells stay on `vdd` and the substrate on `vss`. Each `q` has a clamp as well, but at ss and sf its output latch wins while `vddp` decays, so `q` keeps the last read through retention (pending `sense-latch-retention`).

| Step | `sleep` | Sequencer | Macro |
|---|---|---|---|
| entry | high at a rising edge where `ready` is high and `req` is low | `ready` falls at that edge, `slp` rises at the next | `hold` rises within about a nanosecond: clamps on, header off, `vddp` discharged, source switch open |
| retention | high | `CLK4X` may stop; `ready` stays low; a held request waits | `vssa` settles on the array's leakage, over microseconds at ff and milliseconds at ss and -40 C |
| wake-up | low at a rising edge | `slp` falls at that edge; `ready` rises `WAKE_CYCLES` (4) rising edges later, 10 ns | the source switch closes, the header charges `vddp` in two stages, and `hold` falls once `vddp` is back, releasing the clamps |
| reset | any | `rst_n` low sets `slp` at once; its release runs the same wake-up | the macro powers up in retention, with `q` low until the first read; a reset after a read leaves `q` as retention does |

The figures of this section are from the CI run of a clean clone of 4ed5acf (see Bench run times), except where a sentence names another run.

A request always wins over `sleep` at the same edge, and `sleep` raised during a wake-up waits until `ready` is high. The sequencer's bench in Icarus raises `sleep` at every phase of a read and of a write, holds a request through sleep and wake-up, stops the clock in sleep, resets in sleep and raises `sleep` again during a wake-up (`sequencer`: 0 failures).

![Two writes, retention entry, eight periods of retention, the wake-up and three reads (wake_cycle, tt, extracted array)](retention_timing.png)

The diagram is drawn by `make retention-diagram` from the `wake_cycle` bench at tt. The run starts asleep, as the sequencer powers up: `vssa` sits at its retention level of 0.44 V and `vddp` at 0 V until the first wake-up at 9.3 ns. In the short sleep of this run `vssa` cannot rise (it dips 53 mV below 0 V as the source switch's gate falls, and recovers on leakage), and `vddp` has fallen to 0.64 V when the wake-up starts; the `wake` bench starts from the retention operating point itself.

### Blocks

| Block | Device | W/L (um) | Reason |
|---|---|---|---|
| `juram_railbias` | source switch, `sg13_hv_nmos` | 200/0.45 | 16 cells reading at once raise `vssa` 13 mV at ss and 23 mV at ff; off in retention it passes 1.0 nA at ff, 2% of the array's current |
| | retention diode, `sg13_hv_nmos`, gate on drain | 1/4 | its drop varies little with temperature (574.9 and 573.8 mV of cell voltage at sf, 1.08 V, -40 and 85 C, in the CI run), and its 4 um2 hold the mismatch spread of `vssa` to 4 mV sigma |
| `juram_pgate` | trickle header, `sg13_hv_pmos` | 90/0.4 | charges `vddp` in saturation, 0.7 mA at ss and 2.2 mA at ff, below each corner's read peak |
| | main header, `sg13_hv_pmos` | 200/0.4 | 125 ohm at ss, turned on over about 1.8 ns once `vddp` is up |
| | rail discharge, `sg13_hv_nmos` | 1/0.45 | holds `vddp` at 0 V through retention, so no gated node floats |
| | decoupling, `cap_cmim` | 22 x 22 | 0.73 pF; a read's droop of `vddp` is 54 to 74 mV |
| clamps (word lines, `q`, precharge gate) | `sg13_hv_nmos` | 0.3/0.45 | thick oxide, so no gate current while on |
| sense isolation (in `juram_sa`) | `sg13_lv_pmos` | 0.3/0.5 | long, to cut its leakage from the precharged bitlines |

The other figures in the Reason column are from the design runs of 2026-12-25. The retention blocks' ports differ from the plan's. `juram_railbias` has `vssa vss slp_b` and no `vdd`, because neither device uses it. `juram_pgate` has `vdd vss vddp slp slp_b hold hold_b`: it takes both polarities of `slp` from the buffers and drives `hold` and `hold_b`, the signal that holds the clamps on until `vddp` is back, and its discharge device needs `vss`. The clamps are driven by `hold`, not by `slp`, and sink into a pin of their own, `vss_clamp`, which the macro ties to `vss` and the `retention` split reads.

Every other device stays `sg13_lv`. The gated blocks (decoder, write drivers, sense amplifiers and control buffers) have their PMOS sources on `vddp` and their n-wells on `vdd`. The header, not a footer, gates them, so every node that retention clamps low has lost its pull-up. The `slp` buffers, the isolation gate (`se` or `hold`, a NAND on `vdd`) and the hold latch stay on `vdd`.

### Current and cell voltage

The `retention` bench holds the whole macro in retention with a checkerboard in the array and takes its operating point, checking that every cell holds its data across its own rails, every `q` is clamped and the hold latch is set. At ff and tt a second copy of the blocks, each on supplies of its own, splits the current.

| Share | ff, 1.32 V, 85 C | tt, 1.2 V, 27 C |
|---|---|---|
| array (cells' own supply and n-well) | 58.5 nA (65%) | 1.04 nA (51%) |
| precharge, with the bitline leakage of cells, write drivers and sense amplifiers | 16.2 nA | 0.73 nA |
| header and its hold latch | 9.6 nA | 0.17 nA |
| ungated control (`slp` buffers, isolation gate) | 3.3 nA | 0.10 nA |
| gated blocks' n-wells | 2.1 nA | 0.01 nA |
| whole macro | 89.8 nA (350.6 pA a bit) | 2.04 nA (7.97 pA a bit) |
| clamps, sinking into their own ground | 6.3 nA | 0.91 nA |
| `vssa` / least cell voltage | 502.6 mV / 817.4 mV | 440.9 mV / 759.1 mV |

The macro in retention draws 12% of its sleep current without retention at ff (746.1 nA, `sleep`) and 14% at tt (14.56 nA). The clamps' current is not drawn by the clamps: it is gate current of the precharge devices and of the cells' access devices, flowing out of the clamped lines, and it is counted once, in the supply shares above. The gated blocks draw nothing from `vddp` (their n-wells return a little into it, which the discharge device sinks). The array is about two thirds of the macro's current, and of the periphery's share the write drivers' stacks and the isolation devices on the precharged bitlines are the largest parts.

Over every corner, both supply ends and both temperature ends, the least cell voltage is 573.8 mV (sf, 1.08 V, 85 C), against the 540 mV at which `retention_hold` judges the cell.

![Retention current per bit against temperature, every corner, both supply ends (retention bench, extracted array)](retention_vs_temperature.png)

The curves and their table (`doc/retention_vs_temperature.md`) are written by `make retention-sweep` (`scripts/retention_vs_temperature.py`), outside CI; its run of 2026-12-25 took 16 CPU-minutes. The current is least at ss and -40 C (0.51 pA a bit at 1.08 V) and most at ff, 85 C and 1.32 V (350.6 pA).

### Hold margin

`retention_hold` holds one cell at the rails and body biases that retention sets, at the 540 mV that the `retention` rows guarantee: word line at 0 V, bitlines and n-well at the supply, substrate at 0 V and the NMOS sources at `vdd` - 0.54 V. Its hold margin is the largest square in the smaller lobe of the butterfly between the cell's own rails.

| Corner | -40 C: mean / sigma / mean - 4 sigma | 85 C: mean / sigma / mean - 4 sigma |
|---|---|---|
| tt | 212.6 / 7.9 / 181.0 mV | 201.5 / 7.3 / 172.1 mV |
| ss | 199.7 / 8.7 / 164.9 mV | 192.1 / 8.3 / 158.7 mV |
| ff | 214.0 / 7.7 / 183.2 mV | 201.4 / 6.9 / 173.9 mV |
| sf | 177.9 / 8.9 / 142.2 mV | 172.0 / 8.8 / 136.9 mV |
| fs | 231.5 / 5.2 / 210.7 mV | 216.5 / 5.4 / 194.9 mV |

Every point is at 1.08 V over 200 samples, and the limit is a mean - 4 sigma of at least 100 mV. The least is 136.9 mV at sf and 85 C, where the weak NMOS sit against strong PMOS.

### Wake-up

The `wake` bench starts from the retention operating point (sequencer in reset, cells holding the checkerboard, `vssa` and `vddp` solved free), checks that `vssa` and `vddp` sit at their sleep levels, wakes the macro through the sequencer and reads every word and then word 0 again.

| Corner | Bits read back right | `slp` to `ready` | Rush / read peak | Rush ratio | `q` before the first read | `vssa` at the start |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 272 of 272 | 9.970 ns | 1.35 / 1.90 mA | 0.711 | 31.6 mV | 440.9 mV |
| ss, 1.08 V, -40 C | 272 of 272 | 9.957 ns | 0.71 / 1.22 mA | 0.583 | 23.5 mV | 483.6 mV |
| ff, 1.32 V, 85 C | 272 of 272 | 9.975 ns | 2.18 / 2.75 mA | 0.793 | 45.9 mV | 502.6 mV |
| sf, 1.08 V, -40 C | 272 of 272 | 9.959 ns | 1.02 / 1.54 mA | 0.662 | 28.5 mV | 505.1 mV |
| fs, 1.08 V, 85 C | 272 of 272 | 9.967 ns | 0.88 / 1.31 mA | 0.669 | 27.4 mV | 427.6 mV |

The limits are every bit right, a wake-up within 100 ns (goal 20 ns), a rush ratio of at most 1 and `q` below 100 mV until the first read. The `q` column is measured from reset, with the output latches at 0 as the operating point leaves them, and does not hold after a read of ones at ss and sf. The wake-up is the sequencer's four clock edges, so it is the same at every corner. In the design runs of `wake` on 2026-12-25, `vddp` reached 90% of the supply 3.2 to 6.6 ns after `slp` fell, within those edges; the bench does not print it.

The rush is the peak supply current from `slp` falling to `ready`, over the peak of the reads that follow. `wake_cycle` writes two words at tt, reads nothing, sleeps for eight periods and wakes: it reads 64 of 64 bits back. Through its 17.5 ns of retention the word lines stay below 0.03 mV, `q` at 0 mV and the bitlines within 0.2 mV of the supply, and the hold latch stays at 1198 mV.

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

Leakage per device is the sum of four mechanisms: subthreshold current with DIBL, body effect and a temperature-dependent threshold and slope, gate tunnelling through the channel and at the drain edge, GIDL, and junction leakage. Each is fitted on a grid of devices (0.15 to 1.0 um wide, 0.13 to 1.0 um long) and read between grid points in the logarithm of width and length, which carries this kit's reverse short-channel and narrow-width effects. The model takes the cell's sizes from `juram_bitcell` and sums its devices as they are biased in a held cell. The same bench then holds the extracted array in standby and compares. The table is from the CI run of a clean clone of 4ed5acf (see Bench run times).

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

`flow/run_flow.sh` takes `juram_seq` through the kit's stock OpenROAD flow (synthesis, floorplan, placement, clock tree and routing), repaired at the slow and fast corners, and times the routed result with OpenSTA at each corner on its own, with extracted wires and a 5% derate. The clock is 400 MHz with 50 ps of uncertainty, and each macro control must settle within 1.0 ns of the edge that launches it. The figures below are from the `flow` bench in the CI run of 4ed5acf, which gave the same figures as the design runs of 2026-12-25 that routed the sequencer with `sleep` and `slp`.

| Figure | Value | Limit |
|---|---|---|
| Worst setup slack, slow and fast | 0.143 ns (output `slp`, slow) | at least 0 |
| Worst hold slack, slow and fast | 0.066 ns (synchroniser, fast) | at least 0 |
| Recovery and removal slack of the synchronised reset | 0.601 ns and 0.147 ns | |
| Violations left by the detailed router | 0 | 0 |
| Clock-to-output, clock tree and output buffers included | 0.651 to 0.807 ns slow, 0.413 to 0.510 ns typical, 0.278 to 0.342 ns fast (the latest is `slp`) | |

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
| Read access, clock edge to `q` at half supply | ss, 1.08 V, -40 C | 5.496 ns, extracted, with the routed sequencer's delay, from the retention wake-up; one sg13g2_inv_1 and 5 fF on each `q` | at most 6 ns | `access` |
| Supply power, reads and writes alternating at 100 MHz | tt | 0.150 mW, extracted, header and source switch in the path | at most 0.5 mW | `power` |
| Bits read back right, every word | tt | 512 of 512, extracted | 512 | `pattern_full` |
| Bits read back right, words 0, 7 and 15 | tt, ss, ff, sf, fs | 96 of 96 at each, extracted | 96 | `pattern_corner` |
| | ss, 8 mismatch samples | 96 of 96 in each, extracted | 96 | `pattern_corner` |
| Smallest bitline split at `se` in a checked read | tt / ss / ff / sf / fs | 1170.2 / 1045.7 / 1293.8 / 1057.1 / 1033.4 mV | | `pattern_corner` |
| Bitline difference as `wl_en` rises in a checked read | worst corner (sf) | 0.54 mV | within the 10 mV precharge budget | `pattern_corner` |
| | ss, worst of 8 mismatch samples | 0.96 mV | within the 10 mV precharge budget | `pattern_corner` |
| Sleep current of the whole macro, without retention | ff, 1.32 V, 85 C / tt | 746.1 nA / 14.56 nA, extracted | project row, recorded | `sleep` |
| Retention current per bit, whole macro | ff, 1.32 V, 85 C | 350.6 pA, extracted | project row: at most 400 pA; stretch 150 pA missed | `retention` |
| | tt | 7.97 pA, extracted | project row: at most 20 pA; stretch 5 pA missed | `retention` |
| Cell voltage in retention, least | every corner, 1.08 V and 1.32 V, -40 C and 85 C (20 points) | 573.8 mV (sf, 1.08 V, 85 C), extracted | project row: at least 540 mV | `retention` |
| Hold margin in retention, mean - 4 sigma, least | 1.08 V, every corner, -40 C and 85 C, 200 samples | 136.9 mV (sf, 85 C), cell at the 540 mV bound | project row: at least 100 mV | `retention_hold` |
| Bits read back after the wake-up, every word and word 0 again | tt, ss, ff, sf, fs | 272 of 272 at each, extracted | project row: 272 | `wake` |
| Wake-up, `slp` falling to `ready` | tt, ss, ff, sf, fs | 9.96 to 9.98 ns | project row: at most 100 ns (goal 20 ns, met) | `wake` |
| Rush ratio, wake-up peak over read peak | tt / ss / ff / sf / fs | 0.71 / 0.58 / 0.79 / 0.66 / 0.67 | project row: at most 1 | `wake` |
| `q` from reset to the first read, highest | tt, ss, ff, sf, fs, output latches at 0 | 45.9 mV (ff) | project row: at most 100 mV | `wake` |
| Write, retention, wake-up and read | tt | 64 of 64 bits; in retention word lines 0.02 mV, `q` 0 mV, bitlines 0.14 mV below the supply | project rows: 64; 100, 100 and 50 mV | `wake_cycle` |
| Sense amplifier offset sigma | ss, 200 samples | 6.04 mV | project row: at most 8 mV | `sense` |
| Smallest bitline split in the sense column run | ss, 200 samples | 1025.9 mV, 989.6 mV above 6 sigma | project row: at least 48 mV | `sense` |
| Word-line delay from `wl_en` | ss, with the drawn array's word-line load | 0.463 ns | project row: at most 0.5 ns | `rowdec` |
| Model leakage against the extracted array | tt, ss, ff, sf, fs | at most 1.55% (ff); see Model | at most 20% | `model` |
| Model read margin, mean - 4 sigma, worse of -40 C and 85 C | ss / ff / sf / fs, 1.08 V | 156.0 / 86.6 / 147.7 / 96.4 mV, model | project row: at least 60 mV | `model` |
| Model write trip, mean - 4 sigma, worse of -40 C and 85 C | ss / ff / sf / fs, 1.08 V | 209.6 / 302.2 / 213.8 / 298.0 mV, model | project row: at least 100 mV | `model` |
| Sequencer failures and unknown outputs after reset | Icarus, reset released at 10 phases of the clock, `sleep` raised at 9 offsets around a read and a write | 0 and 0 | 0 and 0 | `sequencer` |
| Routed sequencer: setup slack / hold slack / router violations | slow and fast Liberty, 5% derate | 0.143 ns / 0.066 ns / 0 | at least 0 / at least 0 / 0 | `flow` |
| Array read and write, all 256 cells | tt / ss / ff | 0 wrong bits, smallest split 1185.4 / 966.0 / 1276.6 mV, extracted | 0 | `array` (`signoff/juram_array.toml`) |

The bitlines swing nearly to 0 V in a read, because the cell reads with about 20 uA at ss and the word line is open for 2.5 ns. Precharge then has 5 ns to restore them, and it leaves under 1 mV of difference at the five corners and in the 8 mismatch samples as the next word line opens. When `pc_b` releases, its gate kicks both bitlines about 28 to 35 mV above the supply (`precharge_droop_mv` is negative); the kick is common to both lines, so the sense amplifier does not see it.

## 64-word bank

`juram64_macro` holds 64 words by 16 bits (1024 bits, 128 bytes), so that a whole IEEE 802.15.4 frame (at most 127 bytes) fits in one bank. It is built from the same cell, column periphery, control buffers, header and sequencer as the 16-word macro. The 16-word macro stays the one that the specification's locked rows judge, and the 64-word bank has rows of its own at the same limits and corners.

| Block | What differs from the 16-word macro |
|---|---|
| `juram_array64` | 64 rows of 16 cells, typed out by `scripts/make_array.py --rows 64` and drawn by `layout/juram_array.py --rows 64`, with a tie row below row 0, after every eighth row and at the top (nine in all) |
| `juram_rowdec6` | two 3-to-8 predecoders, each line a NAND and an inverter, the low group's a NAND4 with `wl_en`; each row a NAND2 and an inverter driver with its clamp, on `vddp` like the 16-word decoder |
| `juram_railbias64` | the same source switch, with four retention diodes in place of one, so each carries the current of 256 cells |
| address buffers | `a4` and `a5` take a stage of `juram_ctrlbuf` beside it |
| `juram_seq` | the same source with `ADDR_WIDTH = 6` |

You drive the pins as for the 16-word macro, with the address on `a[5:0]` and `addr[5:0]` of `juram_seq #(.ADDR_WIDTH(6))`. The sequencer's flow and its Icarus bench run at the 4-bit width; the 6-bit sequencer runs in the co-simulated benches below, with the clock-to-output delays of the routed 4-bit one.

The drawn array is 51.36 by 109.52 um, and 53.82 by 109.52 um (5894.4 um2, 5.76 um2 a bit) with its supply straps, the area that `signoff run signoff/juram_array64.toml` reports. A bitline carries 34.2 to 34.5 fF of extracted wiring, four times the 16-row array's 8.7 to 8.8 fF. `signoff run signoff/juram_array64.toml` finds zero DRC errors and an LVS match, and `make rules` finds no LU.b or wide-metal violation on it.

### Figures

The rows of `signoff/juram64.toml` and `signoff/juram_array64.toml` run in CI, and their figures are from the CI run of a clean clone of 4ed5acf on 2026-12-25. The co-simulated rows are in `regress/juram64.toml`, and their figures are from the `make regress` run of 2026-12-25 on 4ed5acf (`make regress`, at most four simulations at once on 8 cores). "Extracted" means the drawn 64-row array's extracted netlist with the periphery on its schematic and the 16-word macro's estimated wire loads.

| Characteristic | Condition | Value | Limit | Bench | Run |
|---|---|---|---|---|---|
| Rows 0, 1, 31, 32, 62 and 63 written through the bitlines and read back, the 58 other rows holding the opposite data | tt / ss / ff | 0 wrong bits, smallest split 704.1 / 326.5 / 1009.0 mV, extracted | 0 (locked row `array_read_write`) | `array64` | CI |
| Word lines wrong over 64 addresses, `wl_en` high and low | tt, ss, ff, sf, fs | 0 at each | project row: 0 | `rowdec6` | CI |
| Slowest word line after `wl_en`, through the macro's buffers | tt / ss / ff / sf / fs | 0.308 / 0.448 / 0.235 / 0.370 / 0.401 ns | project row: at most 0.5 ns | `rowdec6` | CI |
| Planted crossing of words 8 to 15 with 16 to 23 | every corner | 32 wrong lines, caught | fails `rowdec6_one_hot` | `rowdec6` | CI |
| Bits read back right, words 0, 31 and 63 in March order | tt, ss, ff, sf, fs | 96 of 96 at each, extracted | project row: 96 | `pattern64` | regress |
| Smallest bitline split at `se` in a checked read | tt / ss / ff / sf / fs | 1113.6 / 802.4 / 1235.1 / 905.6 / 956.8 mV | | `pattern64` | regress |
| Bitline difference as `wl_en` rises in a checked read | worst corner (tt) | 0.53 mV | within the 10 mV precharge budget | `pattern64` | regress |
| Read access, clock edge to `q` at half supply | ss, 1.08 V, -40 C | 5.498 ns, extracted, with the routed 4-bit sequencer's delay; one sg13g2_inv_1 and 5 fF on each `q` | project row: at most 6 ns | `access64` | regress |
| Supply power, reads and writes alternating at 100 MHz | tt | 0.240 mW, extracted | project row: at most 0.5 mW | `power64` | regress |
| Retention current per bit, whole macro | ff, 1.32 V, 85 C | 263.7 pA (270.0 nA), extracted | project row: at most 400 pA; stretch 150 pA missed | `retention64` | regress |
| | tt | 5.29 pA (5.41 nA), extracted | project row: at most 20 pA; stretch 5 pA missed | `retention64` | regress |
| Cell voltage in retention, least | every corner, 1.08 V and 1.32 V, -40 C and 85 C (20 points) | 573.6 mV (sf, 1.08 V, 85 C), extracted | project row: at least 540 mV | `retention64` | regress |
| Retention current by block | ff / tt | array 234.0 / 4.15 nA, precharge 18.5 / 0.98, clamps 10.4 / 1.29, header 9.6 / 0.17, gated wells 4.6 / 0.016, control 3.3 / 0.10, gated rail -2.7 / -0.03 nA; source line 232.3 / 3.97 nA | recorded | `retention64` | regress |
| Bits read back after the wake-up, every word and word 0 again | ss, ff | 1040 of 1040 at each, extracted | project row: 1040 | `wake64` | regress |
| Wake-up, `slp` falling to `ready` | ss / ff | 9.957 / 9.975 ns | project row: at most 100 ns (goal 20 ns, met) | `wake64` | regress |
| Rush ratio, wake-up peak over read peak | ss / ff | 0.873 (1.14 / 1.31 mA) / 0.829 (2.65 / 3.20 mA) | project row: at most 1 | `wake64` | regress |
| `q` from reset to the first read, highest | ss / ff, output latches at 0 | 20.6 / 39.9 mV | project row: at most 100 mV | `wake64` | regress |
| Bitline split at `se` in a 64-cell column, least | ss, 200 samples | 820.3 mV (mean 932.6, sigma 37.3 mV), schematic, with the drawn 34.5 fF of bitline wire | project row: at least 48 mV | `sense64` | regress |

At ff the bank holds its data in retention at 263.7 pA a bit against 350.6 pA for the 16-word macro, because the periphery's share is spread over four times the bits: the array takes 87% of the current (234.0 of 270.0 nA) against 65%. The wake-up peak grows with the bank more than a read's peak does (1.14 against 0.71 mA at ss, while the read peak is 1.31 against 1.22 mA), so the rush ratio is 0.873 at ss against 0.583. `wake64` ran at ss and ff only; tt, sf and fs were not run.

No run writes and reads every word of the 64-word macro through the sequencer. The March run over 64 words is about four times as many operations as the 16-word `pattern_full`, at about 4.5 times its cost a time step, which comes to about three CPU-hours. Each address is covered in parts instead. `rowdec6` shows that each of the 64 addresses raises its own word line and no other, with `wl_en` high and low, at every corner. `array64` writes and reads the rows at both ends and in the middle of the drawn array through its bitlines, against 58 rows that hold the opposite data. `pattern64` takes words 0, 31 and 63 through the sequencer, the decoder and the column periphery in March order, so a stuck upper address bit (word 63 read as word 31) fails it. `wake64` reads every one of the 64 words after the wake-up from the retention operating point, which holds the checkerboard in every cell.

### Runs outside CI

CI holds the drawn array's row and the decoder with its fault (section "Bench run times"). The co-simulated rows would add about 236 CPU-minutes and take CI past its 180 CPU-minute limit, so they run in `make regress`, whose log is `build/regress/juram64.log`. Its run of 2026-12-25 on 4ed5acf took:

| Bench | Runs | Sum of run times | Wall time of the bench |
|---|---|---|---|
| `wake64` | ss and ff, 680 ns from the retention operating point | 100.3 min | 54.4 min |
| `pattern64` | 5 corners, 255 ns each, `reltol` 5e-3 | 51.8 min | 30.4 min |
| `retention64` | 20 points, and the split at ff and tt | 44.8 min | 22.8 min |
| `sense64` | ss, 200 samples | 18.1 min | 6.7 min |
| `power64` | tt, 205 ns | 12.9 min | 12.9 min |
| `access64` | ss, 95 ns | 8.0 min | 8.0 min |
| `rowdec6`, and under its planted fault | 5 and 5 corners, as in CI | 7.9 and 6.6 min | 2.8 and 2.3 min |

The whole run took 63 min 25 s of wall time and 241 min 52 s of user time, and ended with SIGNOFF PASS for `juram64_regress`: 13 of 13 rows met, the planted fault caught. The stretch rows on the retention current (150 pA at ff, 5 pA at tt) are missed and printed as such.

Before the tall rows were written, each tall deck was timed on a 50 ns slice against the same slice of the 16-word macro (design runs of 2026-12-25). The three-word run at tt took 146.6 CPU-s of analysis against 32.8 (4.5 times, for about the same 1,700 iterations), and the wake-up at ss 807 against 104 CPU-s, of which the operating point took 669 against 60 s: each of the 1024 cells' node sets costs an operating-point iteration more on the larger matrix.

## Bench run times

You can read what each bench costs in the CI run of a clean clone of commit 4ed5acf on 2026-12-25 (`.ci/run` with an empty HOME, 8 cores, at most four simulations at once, one ngspice thread a run). Times come from the run folders that `signoff run` writes; a run's time is from its deck being written to its log closing, so it is close to its CPU time.

| Bench | Configuration | Runs | Sum of run times | Wall time of the bench |
|---|---|---|---|---|
| `pattern_corner` | `juram` | 5 corners and 8 samples at ss, 255 ns each, steps up to 200 ps, `reltol` 5e-3 | 36.3 min | 13.9 min |
| `wake` | `juram` | 5 corners, 200 ns from the retention operating point | 17.9 min | 6.7 min |
| `array64` | `juram_array64` | tt, ss, ff, six rows of 64 written twice and read | 14.3 min | 4.9 min |
| `pattern_full` | `juram` | tt, 995 ns, `reltol` 5e-3 | 10.0 min | 10.0 min |
| `margins` | `juram` | 8 points of 200 samples, read and write | 8.8 min | 3.3 min |
| `sense` | `juram` | ss, 200 samples | 8.7 min | 2.8 min |
| `rowdec6` | `juram64` | 5 corners, 64 addresses | 8.4 min | 2.9 min |
| `rowdec6` under its planted fault | `juram64` | 5 corners | 8.1 min | 2.7 min |
| `array` | `juram_array` | tt, ss, ff, 256 cells written twice and read | 6.5 min | 2.2 min |
| `retention_hold` | `juram` | 10 points of 200 samples | 5.7 min | 4.0 min |
| `retention` | `juram` | 20 points, and the split at ff and tt | 4.0 min | 1.7 min |
| `power` | `juram` | tt, 205 ns | 3.5 min | 3.5 min |
| `model` | `juram` | 5 corners | 3.1 min | |
| `sleep` | `juram` | ff and tt | 2.6 min | 1.4 min |
| `access` | `juram` | ss, 95 ns | 2.1 min | 2.1 min |
| `flow` | `juram` | the stock flow on two threads, timing at three corners | 1.9 min | 1.9 min |
| `wake_cycle` | `juram` | tt, 125 ns | 1.5 min | 1.5 min |
| `baseline_match`, `hold`, `standby`, `rowdec` | `juram` | 200, 200, 1 and 5 runs | 0.8, 0.6, 0.6 and 0.4 min | |
| `baseline`, `cell_leakage`, `sequencer`, `rules` | `juram`, `juram_array` | one each | under 0.1 min each | |

The four planted faults of `signoff/juram.toml` took 174 s of wall time, the layout fault of `signoff/juram_array.toml` 3 s. DRC, LVS and extraction of the 64-row array took 16, 9 and 9 s.

The whole run took 46 min 46 s of wall time and 153 min 48 s of user time (3 min 52 s system), and ended with exit code 0: SIGNOFF OPEN for `juram` and `juram_array`, with every open item on the pending list, and SIGNOFF PASS for `juram64` and `juram_array64`. It is within the 180 CPU-minute limit, near the 155 that the plan holds. Against the clean clone of ab1270d (157 min 13 s), the 64-row array's bench and the 64-row decoder with its fault add 30.8 run-minutes. Two changes to existing benches paid for them: `pattern_corner` and `pattern_full` at `reltol` 5e-3 instead of 2e-3 (59.3 to 46.3 run-minutes, every count the same and the smallest split at each of the five corners within 2.4 mV), and `retention` saving only the nodes that its checks read (6.3 to 4.0 run-minutes, the same figures). The user time of a run also varies with the machine. The clean-clone CI of 6c2341e on 2026-12-26, with only documents and one comment changed since 4ed5acf, took 196 min 7 s of user time and 58 min 45 s of wall time, over the 180 CPU-minute limit (pending `ci-time`), again with exit code 0 and the same verdicts. Its co-simulated benches took about as long as here (`pattern_corner` 39.8, `pattern_full` 10.5, `access` 2.0 run-minutes), its other benches up to twice as long (`sleep` 5.0, `retention` 6.3, `array64` 19.3, `margins` 12.0, `sense` 11.2); `sleep` at tt alone took 162.5 s of user time on that machine.

The 64-word bank's co-simulated benches are outside CI (section "64-word bank").
