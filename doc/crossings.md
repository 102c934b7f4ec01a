# JURAM at the crossings

The locked corners tie each process to one supply and temperature: ss at 1.08 V and -40 C, ff at 1.32 V and 85 C, sf at 1.08 V and -40 C, fs at 1.08 V and 85 C, and tt at 1.2 V and 27 C. This page shows each block's shortest bench at the crossings that the specification's ranges allow and those corners leave out. You run it with `make crossings`, outside CI. It copies the project once per process into `build/crossings/`, and runs every bench there with `signoff sim` at the crossing's process, supply and temperature.

## How each crossing is run

| Item | How |
|---|---|
| margins and hold | nominal, without mismatch: the copy adds rows without samples (`crossing_read_snm`, `crossing_write_trip`, `crossing_hold_snm`) and runs them with `--samples 0`; hold stays at 0.6 V |
| sense | 3 mismatch samples (seeds 1 to 3); the offsets and the smallest split are given, since a sigma of 3 samples means nothing |
| co-simulated benches | the bridges carry the sequencer delay of the crossing's process, not its supply: the routed sequencer's clock-to-output from `tb/seq_delays.inc` (0.761 ns slow for ss, sf and fs, 0.480 ns typical for tt, 0.323 ns fast for ff); the runs in the tables below were made with the bare flip-flop delays of that time (0.43, 0.29 and 0.20 ns) |
| passive crossings | the kit's `res` and `cap` corners move only its resistors and MIM capacitors, which the macro does not use, and the extraction has no corner. The extracted array's wiring capacitance is therefore scaled by hand, by 1.2 with ss devices at 1.08 V and -40 C and by 0.8 with ff devices at 1.32 V and 85 C. This is an assumption, not an interconnect corner of the kit. |

## Results

Every figure is from `make crossings` on 2026-12-24. The cell benches use the schematic cell; `standby`, `access` and `pattern_corner` use the extracted array.

| Crossing | rowdec: wrong lines, delay | read margin, write trip (nominal) | hold at 0.6 V | standby per bit | sense: offsets of seeds 1 to 3, smallest split |
|---|---|---|---|---|---|
| ss, 1.32 V, -40 C | 0, 0.279 ns | 270.1, 447.6 mV | 262.2 mV | 10.2 pA | -7.6 to 10.5 mV, 1290 mV |
| ff, 1.08 V, 85 C | 0, 0.331 ns | 145.9, 447.8 mV | 242.6 mV | 994.5 pA | -8.7 to 10.9 mV, 1034 mV |
| ff, 1.08 V, -40 C | 0, 0.315 ns | 194.5, 389.0 mV | 266.0 mV | 21.5 pA | -7.9 to 10.9 mV, 1048 mV |
| sf, 1.32 V, -40 C | 0, 0.242 ns | 260.3, 451.4 mV | 243.1 mV | 23.5 pA | -8.3 to 10.7 mV, 1300 mV |
| fs, 1.32 V, 85 C | 0, 0.277 ns | 155.6, 600.4 mV | 245.9 mV | 393.8 pA | -9.0 to 11.2 mV, 1279 mV |
| tt, 1.2 V, -40 C | 0, 0.298 ns | 231.3, 417.7 mV | 267.6 mV | 14.1 pA | -7.8 to 10.8 mV, 1169 mV |
| tt, 1.2 V, 85 C | 0, 0.324 ns | 183.9, 476.1 mV | 251.3 mV | 176.8 pA | -8.6 to 10.8 mV, 1156 mV |
| ss, 1.08 V, -40 C, wiring x 1.2 | | | | 6.0 pA | |
| ff, 1.32 V, 85 C, wiring x 0.8 | | | | 1147.3 pA | |

The co-simulated benches run nominal, without mismatch (`--samples 0`), on the extracted array. These runs predate the sequencer's reset synchroniser and the routed clock-to-output. The routed delay adds 0.33 ns (slow), 0.19 ns (typical) and 0.12 ns (fast) to the bridge delay, and with it the locked ss corner reads 5.365 ns (`access`, 2026-12-24); the crossings were not run again with it, except the mismatch row below.

| Crossing | access: clock edge to `q` | pattern_corner: bits right of 96, smallest split, bitline residual |
|---|---|---|
| ss, 1.32 V, -40 C | 4.687 ns | 96, 1295.4 mV, 0.88 mV |
| ff, 1.08 V, 85 C | 4.463 ns | 96, 1042.5 mV, 0.46 mV |
| ff, 1.08 V, -40 C | 4.469 ns | 96, 1052.5 mV, 0.73 mV |
| sf, 1.32 V, -40 C | 4.557 ns | 96, 1316.2 mV, 0.86 mV |
| fs, 1.32 V, 85 C | 4.635 ns | 96, 1285.3 mV, 0.61 mV |
| tt, 1.2 V, -40 C | 4.555 ns | 96, 1172.8 mV, 0.83 mV |
| tt, 1.2 V, 85 C | 4.570 ns | 96, 1162.1 mV, 0.66 mV |
| ss, 1.08 V, -40 C, wiring x 1.2 | 5.036 ns | 96, 1024.8 mV, 0.83 mV |
| ff, 1.32 V, 85 C, wiring x 0.8 | 4.292 ns | 96, 1306.3 mV, 0.60 mV (200 ps steps; see below) |

Read access stays under the 6 ns limit at every crossing; the slowest is the locked ss corner itself (5.035 ns), and 20% more wiring adds under 1 ps there, because `se` is timed by the sequencer and the bitlines have swung far by then. The pattern reads back every bit at every crossing.

### Where a run gave no figure

| Crossing and bench | What happened | Runs that read it | Status |
|---|---|---|---|
| `pattern_corner`, ff, 1.32 V, 85 C, wiring x 0.8 | With steps of up to 400 ps the run read 96 of 96 bits, but `d_cosim` printed two time reversals (SPICE time stepped back 78 ps behind Icarus at 50.025 ns, and 108 ps at 110.025 ns, both as `wl_en` rose), so `signoff sim` took no figure. With steps of up to 200 ps it reads 96 of 96, smallest split 1306.3 mV, residual 0.60 mV, with no reversal, in 592 CPU-s; with `method=gear` it printed four reversals (712 CPU-s). The same fault then showed at the locked ff and fs corners in a CI run, and `pattern_corner` now takes 200 ps steps (design notes, "A co-simulation stepped back"). | `signoff sim signoff/juram.toml pattern_corner --corner ff --at vdd=1.32 --at temp=85 --samples 0` in the scaled copy, once per setting, 2026-12-24 | mended; the other rows of this table were run with 400 ps steps and were not run again |
| `pattern_corner` with mismatch, ss, 1.32 V, -40 C | An earlier run of this page took 8 mismatch samples at this crossing with 400 ps steps; samples 2, 4 and 8 stopped with "timestep too small" at 3.17 ns. Run again with 200 ps steps, the reset synchroniser and the routed sequencer's slow clock-to-output (0.761 ns), all 8 samples and the nominal run read 96 of 96: smallest split 1290.6 to 1293.8 mV, bitline residual 1.06 to 1.67 mV, 490 to 547 s a run. | `signoff sim signoff/juram.toml pattern_corner --corner ss --at vdd=1.32 --at temp=-40 --samples 8` in a copy with the slow delay, 2026-12-25 | mended |

The sense figures above were run before the `sense` column run changed to gear integration (see the design notes, "A sense sample stopped as se rose"); the offset search, which gives the offsets, did not change.

For comparison, the same three sense seeds at the locked ss corner give offsets from -6.4 to 9.8 mV and a smallest split of 1036 mV.
