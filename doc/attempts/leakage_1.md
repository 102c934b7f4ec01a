# Leakage attempt 1: the first cut

This attempt is the first `juram_bitcell` (commit 343ec80). It puts gate length into the pull-up only, because this kit's NMOS devices leak more as they get longer, and sizes the pull-down for the read margin.

## Sizing

| Device | W/L (um) | Reason |
|---|---|---|
| pull-up, PMOS | 0.3/0.45 | leakage per unit of drive stops falling beyond about 0.4 um |
| pull-down, NMOS | 0.28/0.13 | read margin at ff, 1.08 V and 85 C, and the tt read margin of a thin baseline |
| access, NMOS | 0.2/0.13 | the least-leaking NMOS width at 0.13 um (narrow-width effect) |

Gamma = (0.2/0.13)^2 / ((0.3/0.45)(0.28/0.13)) = 1.65. The thin baseline matched to it has a 0.22/0.13 um pull-down.

## Figures

All figures are from the schematic with estimated wire loads.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Standby leakage per bit, ff, 1.32 V, 85 C | 1194 pA | at most 400 pA | `standby`, ff |
| Leakage against the thin baseline, ff, 1.32 V, 85 C | 0.70 (1198 pA against 1705 pA) | at most 0.5 | `baseline`, ff |
| Held cell, ff, 1.32 V, 85 C | 1198 pA: pull-down off 497 pA, access off 423 pA, pull-up off 163 pA, the rest gate current | | `cell_leakage`, ff |
| Held cell, tt, 1.2 V, 27 C | 26.0 pA | | `cell_leakage`, tt |
| Held cell, ss, 1.08 V, 125 C | 122.5 pA | | `cell_leakage`, ss with `--at temp=125` |
| Baseline read margin less JURAM's, tt, mean | -1.4 mV | -5 to 5 mV | `baseline_match`, tt, 200 samples |
| Read margin, mean - 4 sigma, worst point | 91.6 mV (ff, 85 C) | at least 60 mV | `margins`, 200 samples |
| Write trip, mean - 4 sigma, worst point | 205.8 mV (ss, -40 C) | at least 100 mV | `margins`, 200 samples |

The ff, tt and ss figures above were run with `signoff sim signoff/juram.toml BENCH --corner CORNER` on 2026-12-24, the leakage rows and margins on the first-cut netlist, and the tt and 125 C held-cell figures again on that netlist before attempt 2 changed it.

## Result

Both leakage rows are missed. The floor analysis in the design notes shows why no sizing of this cell reaches 400 pA at ff, 1.32 V and 85 C.
