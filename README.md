# JURAM

JURAM is a 16-word by 16-bit SRAM macro on IHP SG13G2 that holds a low-power radio's packet buffer through sleep. Its first figure is standby leakage per bit, and its technique is gate length used as a sizing variable in the 6T cell. The whole macro is hand-written SPICE on `sg13_lv` devices at 1.2 V, and a SystemVerilog sequencer runs it through ngspice's `d_cosim` with Icarus Verilog. The datasheet is in `doc/datasheet.md`.

```
 CLK4X (400 MHz) -> juram_seq (SystemVerilog, d_cosim) -> ready, pc_b wl_en we se a[3:0] d[15:0]
                                                                |
 juram_macro (one supply) -> juram_ctrlbuf (sg13_lv inverter buffers)
   a[3:0], wl_en -> juram_rowdec -- wl[15:0] -> juram_array (16 x 16 juram_bitcell)
                                                    | bl[15:0], blb[15:0]
   pc_b -> juram_precharge (x16) -------------------+
   we, d[i] -> juram_wdrv (x16) --------------------+
   se -> juram_sa (x16, with output latch) ---------+-> q[15:0]
```

## Results

Every figure is from the schematic with estimated wire loads and junction areas, made by `signoff sim signoff/juram.toml BENCH` on 2026-12-24 at the corner named, and repeated by the CI run of `make test`. Rows that the specification calls extracted are judged on the schematic until the array is drawn, and stay on the pending list until then.

| Row | Figure | Limit | Status | Run |
|---|---|---|---|---|
| Standby leakage per bit | 1194 pA | at most 400 pA, extracted | pending, attempt 1 of 3 | `standby`, ff, 1.32 V, 85 C |
| Standby leakage, stretch | 1194 pA | at most 150 pA | not met (stretch) | `standby`, ff |
| Leakage against the thin baseline | 0.70 | at most 0.5 | pending, attempt 1 of 3 | `baseline`, ff, 1.32 V, 85 C |
| Baseline read margin less JURAM's, mean | -1.4 mV | -5 to 5 mV | met | `baseline_match`, tt, 200 samples |
| Read margin, mean - 4 sigma, worst of 8 points | 91.6 mV (138.6 - 4 x 11.7) | at least 60 mV | met | `margins`, ff, 1.08 V, 85 C, 200 samples |
| Write trip, mean - 4 sigma, worst of 8 points | 205.8 mV (286.4 - 4 x 20.2) | at least 100 mV | met | `margins`, ss, 1.08 V, -40 C, 200 samples |
| Hold margin at 0.6 V, mean - 4 sigma, stretch | 231 mV (257.1 - 4 x 6.5), against 0 | recorded only | above zero | `hold`, ss, -40 C, 200 samples |
| Read access, clock edge to `q` | 5.04 ns | at most 6 ns, extracted | met on the schematic; extracted pending | `access`, ss, 1.08 V, -40 C |
| Supply power, reads and writes alternating | 0.146 mW | at most 0.5 mW | met | `power`, tt |
| Pattern, every word | 512 bits | 512 | met | `pattern_full`, tt |
| Pattern, three words, each corner | 96 bits | 96 | met at tt, ss, ff, sf, fs | `pattern_corner` |
| Pattern, three words, mismatch | 96 bits in each of 8 samples | 96 | met | `pattern_corner`, ss, 8 samples |
| Model leakage against the extracted array | none | at most 20% | pending: no model or layout yet | none |
| Sequencer bench failures | 0 | 0 | met | `sequencer` (Icarus) |
| Sequencer outputs unknown after reset | 0 bits | 0 | met | `sequencer` (Icarus) |
| Flow setup slack, hold slack, route violations | none | at least 0 ns, 0 ns, at most 0 | pending: no flow script yet | none |
| Word lines wrong, every address, `wl_en` high and low (project row) | 0 | 0 | met at every corner | `rowdec` |
| Word-line delay from `wl_en` (project row) | 0.41 ns | at most 0.5 ns | met | `rowdec`, ss |
| Sense offset sigma (project row) | 6.45 mV | at most 8 mV | met | `sense`, ss, 200 samples |
| Bitline split at `se`, smallest (project row) | 1025 mV, 986 mV above 6 sigma | at least 48 mV | met | `sense`, ss, 200 samples |

## Commands

| Command | What it does |
|---|---|
| `make sim` | builds the co-simulation and runs the full pattern test (every word, both patterns) at tt through `signoff sim`, printing its figures |
| `make test` | the test command: pytest, then `signoff run` on every configuration in `signoff/`, then the pending list |

`.ci/run` installs what the test needs (a Python virtual environment with the packages of `requirements.txt`, and any missing system tool) and calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at its corners and samples and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with the IHP SG13G2 models | all circuit benches |
| Icarus Verilog 13 | the sequencer bench and the co-simulated pattern |
| Python 3.11 with numpy, scipy, matplotlib and pytest | measurement code in `juram/`, its tests and the plots |

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file; `juram_array.sp` is typed out by `scripts/make_array.py` |
| `rtl/` | `juram_seq.sv`, the sequencer |
| `tb/` | the benches, the co-simulation harness and the pattern run |
| `juram/` | measurement code: butterfly margin and pattern bitline figures |
| `tests/` | pytest tests and the planted faults |
| `signoff/` | `juram.toml`, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
