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

RESULTS_TABLE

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
