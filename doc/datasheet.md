# JURAM datasheet

JURAM is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2, built from `sg13_lv` devices for a 1.2 V supply (1.08 V to 1.32 V, -40 C to 85 C). It holds the packet buffer of a low-power radio while the radio sleeps, so its first figure is standby leakage per bit. The 6T cell uses gate length as a sizing variable: a long pull-up, and NMOS devices kept at the minimum length because this kit's NMOS leak more as they get longer.

Every figure below comes from the schematic with estimated wire loads and junction areas, and names the bench and corner that gave it. Benches are run with `signoff sim signoff/juram.toml BENCH --corner CORNER`.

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

## Cell

| Device | W/L (um) | Reason |
|---|---|---|
| pull-up, PMOS | 0.3/0.45 | leakage per unit of drive stops falling beyond about 0.4 um |
| pull-down, NMOS | 0.28/0.13 | read margin at ff and 85 C; longer NMOS leak more |
| access, NMOS | 0.2/0.13 | leaks less than a 0.15 um device (narrow-width effect) and drives more |

The sizing ratio Gamma = (W/L of access)^2 / ((W/L of pull-up)(W/L of pull-down)) of the reference thesis (Study and Development of Low Power Consumption SRAMs on 28 nm FD-SOI CMOS Process, section 3.3.3) is 1.65, with the pull-down stronger than the access device and the access device stronger than the pull-up.

![Held device current against gate length at ff, 1.32 V, 85 C](cell_leakage.png)

The curves come from the `cell_leakage` bench at ff (plotted by `scripts/plot_cell_leakage.py`). The held cell draws 1198 pA: 497 pA through the pull-down that is off, 423 pA through the access device on its 0 side, 163 pA through the pull-up that is off, and the rest as gate current.

## Characteristics

FIGURES_TABLE

## Bench run times

RUN_TIMES
