# JURAM

JURAM is a 16-word by 16-bit SRAM macro on IHP SG13G2 that holds a low-power radio's packet buffer through sleep. Its first figure is standby leakage per bit, and its technique is gate length used as a sizing variable in the 6T cell. A retention mode holds the data through sleep at a fraction of the full-supply standby current: the periphery's supply is switched off, the word lines and the precharge gate are clamped low (each `q` is not at ss and sf: it keeps the last read, pending `sense-latch-retention`), and the cells' source line rises on a diode. The whole macro is hand-written SPICE on `sg13_lv` devices at 1.2 V, with thick-oxide `sg13_hv` devices only as the retention mode's switches, clamps and diode, and a SystemVerilog sequencer runs it through ngspice's `d_cosim` with Icarus Verilog. A taller bank of 64 words by 16 bits, `juram64_macro`, holds a whole IEEE 802.15.4 frame (at most 127 bytes) in 128 bytes; it keeps the cell, the column periphery, the retention mode and the sequencer, with a 6-bit decoder, a drawn 64-row array and four retention diodes. The datasheet is in `doc/datasheet.md`.

```
 CLK4X (400 MHz), sleep -> juram_seq (SystemVerilog, d_cosim) -> ready, slp pc_b wl_en we se a[3:0] d[15:0]
                                                                      |
 juram_macro (supplies vdd, vss) -> juram_ctrlbuf (sg13_lv buffers; slp buffers and iso gate on vdd)
   slp -> juram_pgate (header: vdd -> vddp, hold latch)   juram_railbias (vssa: switch and diode)
   a[3:0], wl_en -> juram_rowdec (on vddp, word-line clamps) -- wl[15:0] -> juram_array (sources on vssa)
                                                                  | bl[15:0], blb[15:0]
   pc_b -> juram_precharge (x16, on vdd, held on in retention) ---+
   we, d[i] -> juram_wdrv (x16, on vddp) -------------------------+
   se, iso -> juram_sa (x16, on vddp, output clamps) -------------+-> q[15:0]

 juram64_macro: the same blocks around juram_array64 (64 rows), with
   a[5:0], wl_en -> juram_rowdec6 (two 3-to-8 predecoders, NAND4 with wl_en) -- wl[63:0]
   juram_railbias64 (vssa: the same switch, four diodes);  juram_seq with ADDR_WIDTH = 6
```

## Results

Each figure names its bench and corner, and is from the CI run of a clean clone of 4ed5acf on 2026-12-25 (`make test`, through `signoff run`), except the 64-word bank's co-simulated rows, which name their own run. "Extracted" means the drawn array's extracted netlist (wiring capacitance) with the periphery on its schematic and estimated wire loads. "Schematic" means schematics throughout.

| Row | Figure | Limit | Status | Run |
|---|---|---|---|---|
| Standby leakage per bit | 1142.5 pA, extracted | at most 400 pA | missed after three attempts, pending | `standby`, ff, 1.32 V, 85 C |
| Standby leakage, stretch | 1142.5 pA, extracted | at most 150 pA | not met (stretch) | `standby`, ff |
| Leakage against the thin baseline | 0.68, schematic | at most 0.5 | missed after three attempts, pending | `baseline`, ff, 1.32 V, 85 C |
| Baseline read margin less JURAM's, mean | +0.87 mV, schematic | -5 to 5 mV | met | `baseline_match`, tt, 200 samples |
| Read margin, mean - 4 sigma, worst of 8 points | 84.1 mV (133.1 - 4 x 12.3), schematic | at least 60 mV | met | `margins`, ff, 1.08 V, 85 C, 200 samples |
| Write trip, mean - 4 sigma, worst of 8 points | 208.4 mV (289.4 - 4 x 20.3), schematic | at least 100 mV | met | `margins`, ss, 1.08 V, -40 C, 200 samples |
| Hold margin at 0.6 V, mean - 4 sigma, stretch | 227.5 mV (255.8 - 4 x 7.1) against 0, schematic | recorded only | above zero | `hold`, ss, -40 C, 200 samples |
| Read access, clock edge to `q` | 5.496 ns, extracted, with the routed sequencer's clock-to-output; one sg13g2_inv_1 and 5 fF on each `q` | at most 6 ns | met | `access`, ss, 1.08 V, -40 C |
| Supply power, reads and writes alternating | 0.150 mW, extracted | at most 0.5 mW | met | `power`, tt |
| Pattern, every word | 512 bits, extracted | 512 | met | `pattern_full`, tt |
| Pattern, three words, each corner | 96 bits, extracted | 96 | met at tt, ss, ff, sf, fs | `pattern_corner` |
| Pattern, three words, mismatch | 96 bits in each of 8 samples, extracted | 96 | met | `pattern_corner`, ss, 8 samples |
| Array read and write, all 256 cells | 0 wrong bits, extracted; smallest split 1185, 966, 1277 mV | 0 | met at tt, ss, ff | `array` (`signoff/juram_array.toml`) |
| Array DRC and LVS | 0 errors, match | 0, match | met | `signoff run signoff/juram_array.toml` |
| Model leakage against the extracted array | 0.17, 0.65, 1.55, 0.74, 1.14% at tt, ss, ff, sf, fs | at most 20% | met at every corner | `model` |
| Sequencer bench failures | 0, with reset released at 10 phases of the clock | 0 | met | `sequencer` (Icarus) |
| Sequencer outputs unknown after reset | 0 bits | 0 | met | `sequencer` (Icarus) |
| Flow setup slack, hold slack, route violations | 0.143 ns, 0.066 ns, 0, routed, slow and fast Liberty with a 5% derate | at least 0 ns, 0 ns, at most 0 | met | `flow` |
| Sleep current of the whole macro without retention (project row) | 746 nA (2.91 nA a bit) at ff, 14.6 nA (57 pA a bit) at tt, extracted; the array's own supply draws 183 nA and 5.0 nA of it | recorded only | | `sleep`, ff 1.32 V 85 C and tt |
| Retention current per bit, whole macro (project row) | 350.6 pA, extracted; the array 65% of it | at most 400 pA | met | `retention`, ff, 1.32 V, 85 C |
| Retention current per bit, stretch | 350.6 pA | at most 150 pA | not met (stretch) | `retention`, ff |
| Retention current per bit, typical (project row) | 7.97 pA, extracted | at most 20 pA (stretch 5 pA, not met) | met | `retention`, tt |
| Cell voltage in retention, least of 20 points (project row) | 573.8 mV, extracted | at least 540 mV | met | `retention`, sf, 1.08 V, 85 C |
| Hold margin in retention, mean - 4 sigma, least of 10 points (project row) | 136.9 mV (172.0 - 4 x 8.8), cell at 540 mV | at least 100 mV | met | `retention_hold`, sf, 1.08 V, 85 C, 200 samples |
| Every word read back after the wake-up (project row) | 272 of 272 bits, extracted | 272 | met at tt, ss, ff, sf, fs | `wake` |
| Wake-up, `slp` falling to `ready` (project row) | 9.96 to 9.98 ns | at most 100 ns (goal 20 ns) | met, goal met | `wake`, every corner |
| Rush ratio, wake-up peak over read peak (project row) | 0.58 to 0.79 | at most 1 | met | `wake`, every corner |
| `q` from reset to the first read, output latches at 0 (project row) | at most 45.9 mV | at most 100 mV | met | `wake`, every corner |
| Write, retention, wake-up and read (project rows) | 64 of 64 bits; word lines 0.02 mV, `q` 0 mV, bitlines 0.14 mV below the supply in retention | 64; 100, 100, 50 mV | met | `wake_cycle`, tt |
| LU.b and wide-metal spaces on the drawn array (project rows) | 0 and 0 | 0 | met by `make rules`; the signoff rows are pending (`tool:`) | `make rules` |
| Word lines wrong, every address, `wl_en` high and low (project row) | 0 | 0 | met at every corner | `rowdec` |
| Word-line delay from `wl_en` (project row) | 0.463 ns, schematic with the drawn array's 28 fF a line | at most 0.5 ns | met | `rowdec`, ss |
| Sense offset sigma (project row) | 6.04 mV, schematic | at most 8 mV | met | `sense`, ss, 200 samples |
| Bitline split at `se`, smallest (project row) | 1026 mV, 990 mV above 6 sigma, schematic | at least 48 mV | met | `sense`, ss, 200 samples |

The drawn cell is 3.21 by 1.52 um (4.88 um2). The array of 16 by 16 cells with its three tie rows is 51.36 by 28.40 um (1459 um2), and 53.82 by 28.40 um (1528.5 um2) with its supply straps, which is the area that `signoff run signoff/juram_array.toml` reports. The attempts on the two leakage rows are recorded in `doc/attempts/`, and `doc/crossings.md` gives each block's shortest bench at the crossings of the ranges.

### 64-word bank

The drawn array's row and the decoder run in CI (`signoff/juram_array64.toml`, `signoff/juram64.toml`), from the same CI run of 4ed5acf. The co-simulated rows are in `regress/juram64.toml`, too long for CI, and come from the `make regress` run of 2026-12-25 on 4ed5acf (242 CPU-minutes, SIGNOFF PASS). The drawn 64-row array is 53.82 by 109.52 um (5894.4 um2) with its supply straps.

| Row | Figure | Limit | Status | Run |
|---|---|---|---|---|
| Array read and write, rows 0, 1, 31, 32, 62, 63 against 58 rows of opposite data | 0 wrong bits, extracted; smallest split 704.1, 326.5, 1009.0 mV | 0 | met at tt, ss, ff | `array64`, CI |
| Array DRC and LVS | 0 errors, match | 0, match | met | `signoff run signoff/juram_array64.toml`, CI |
| Word lines wrong, 64 addresses, `wl_en` high and low (project row) | 0 | 0 | met at every corner | `rowdec6`, CI |
| Word-line delay from `wl_en` (project row) | 0.448 ns, schematic, through the macro's buffers | at most 0.5 ns | met | `rowdec6`, ss, CI |
| Pattern, words 0, 31 and 63 (project row) | 96 bits, extracted; smallest split 802.4 mV (ss) | 96 | met at tt, ss, ff, sf, fs | `pattern64`, regress |
| Read access (project row) | 5.498 ns, extracted | at most 6 ns | met | `access64`, ss, 1.08 V, -40 C, regress |
| Supply power (project row) | 0.240 mW, extracted | at most 0.5 mW | met | `power64`, tt, regress |
| Retention current per bit (project row) | 263.7 pA at ff, 5.29 pA at tt, extracted | at most 400 pA and 20 pA (stretch 150 and 5 pA, not met) | met | `retention64`, regress |
| Cell voltage in retention, least of 20 points (project row) | 573.6 mV, extracted | at least 540 mV | met | `retention64`, sf, 1.08 V, 85 C, regress |
| Every word read back after the wake-up (project row) | 1040 of 1040 bits; 9.957 and 9.975 ns to `ready`; rush ratio 0.873 and 0.829 | 1040; 100 ns; 1 | met at ss and ff | `wake64`, regress |
| Bitline split at `se` in a 64-cell column, smallest (project row) | 820.3 mV, schematic | at least 48 mV | met | `sense64`, ss, 200 samples, regress |

## Commands

| Command | What it does |
|---|---|
| `make sim` | builds the co-simulation and runs the full pattern test (every word, both patterns) at tt through `signoff sim`, printing its figures |
| `make layout` | draws the 16-row and 64-row arrays from the cell's sizes in `spice/juram_bitcell.sp` into `build/layout/juram_array.gds` and `juram_array64.gds` |
| `make rules` | measures LU.b and the wide-metal spacing rules on both drawn arrays with `layout/rules.py`, and fails on any violation |
| `make flow` | takes `juram_seq` through the stock OpenROAD flow into `build/flow/`, times it at each corner, and writes the clock-to-output delays to `tb/seq_delays.inc` |
| `make sweeps` | runs the sweeps that are too long for CI: leakage against temperature from the model (`make leakage-sweep`), margins and failure rate against supply (`make failure-sweep`) and the retention current against temperature (`make retention-sweep`), writing their tables and plots into `doc/` |
| `make timing-diagram` | draws `doc/timing.png` from `juram_seq` in Icarus |
| `make retention-diagram` | runs `wake_cycle` at tt and draws `doc/retention_timing.png`, the retention entry and wake-up |
| `make retention-sweep` | runs the `retention` bench at every corner, both supply ends and six temperatures, outside CI, and writes `doc/retention_vs_temperature.md` and its plot |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI (`access` and `pattern_corner` alone took 104 CPU-minutes on 2026-12-24, before `pattern_corner` went to 200 ps steps; the other benches were not timed) |
| `make regress` | runs `regress/juram64.toml`, the 64-word bank's CI rows with its co-simulated rows (pattern at every corner, access, power, retention, wake-up and the sense column), which CI cannot hold; the log goes to `build/regress/juram64.log` |
| `make test` | the test command: pytest, `make rules`, then `signoff run` on every configuration in `signoff/` (at most four simulations at once, `SIGNOFF_JOBS`), then the pending list |

`.ci/run` installs what the test needs (a Python virtual environment with the packages of `requirements.txt`, and any missing system tool) and calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at its corners and samples and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with the IHP SG13G2 models | all circuit benches |
| Icarus Verilog 13 | the sequencer bench and the co-simulated pattern |
| OpenROAD flow scripts, Yosys and OpenROAD | the sequencer's flow (`flow/`) |
| Python 3.11 with numpy, scipy, matplotlib, pytest and klayout | measurement code in `juram/`, the model in `model/`, the layout script and rule measure in `layout/`, their tests and the plots |

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file; `juram_array.sp` and `juram_array64.sp` are typed out by `scripts/make_array.py` |
| `layout/` | `juram_array.py`, which draws the cell and tiles the array, `rules.py`, the own rule measure, and the plot script of the layout pictures |
| `rtl/` | `juram_seq.sv`, the sequencer |
| `flow/` | the sequencer's flow configuration, constraints, script and report reader |
| `model/` | the leakage and margin model, its bench entry (`juram_model.py`) and the attempt-3 search (`optimise.py`) |
| `tb/` | the benches, the co-simulation harness and the pattern run |
| `juram/` | measurement code: butterfly margin and pattern bitline figures |
| `tests/` | pytest tests, the planted faults, and in `tests/cases/` the script that writes the rule measure's test layouts |
| `signoff/` | `juram.toml` (the macro, kind models), `juram_array.toml` (the drawn array, kind analog), `juram64.toml` (the 64-word bank's decoder and rebuilt views, kind models), `juram_array64.toml` (the drawn 64-row array, kind analog), the locked limits and the pending list |
| `regress/` | `juram64.toml`, the 64-word bank's co-simulated rows, for `make regress` |
| `doc/` | datasheet, design review, design notes, the leakage attempts, the crossings and plots |
