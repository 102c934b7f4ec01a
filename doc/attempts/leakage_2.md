# Leakage attempt 2: the weakest cell that the margins allow

This attempt re-sizes `juram_bitcell` for the least hold leakage at ff, 1.32 V and 85 C that keeps every margin row and the baseline match. It follows the first attempt's floor analysis: both NMOS devices stay at 0.13 um, where they leak least, and only widths and the pull-up move.

## Search

The exploration simulated 268 sizings at nominal (no mismatch) with the kit's models: pull-up 0.15 to 0.8 um wide and 0.3 to 1.0 um long, pull-down 0.18 to 0.3 um wide, access 0.15 to 0.2 um wide and 0.13 to 0.2 um long. For each it took the held-cell current at ff, 1.32 V and 85 C, the read margin at ff and fs, 1.08 V and 85 C, the read margin at tt, and the write trip at ss and sf, 1.08 V and -40 C. The exploration script was a throwaway and is not kept; the chosen cell and the rejected one below were then run through the project's benches, and only those runs give the figures of this file.

Off-current of one NMOS held off with 1.32 V across it at 0.13 um, against width: 526 pA at 0.15 um, 430 pA at 0.18 um, 425 pA at 0.2 um, 435 pA at 0.22 um, 463 pA at 0.25 um and 528 pA at 0.3 um. The least-leaking width is 0.2 um for both NMOS devices.

The binding constraint was not the write trip but the baseline match. A thin baseline cell (access and pull-up at 0.15/0.13 um) cannot have a tt read margin below about 208 mV at any pull-down width, because a narrower NMOS has a lower threshold. JURAM's mean read margin at tt must therefore stay near 208 mV or above, or no baseline can be sized to it and the row `baseline_read_margin_gap` fails. A longer or narrower pull-up and a narrower pull-down both lower that margin. The write trip, which a weaker pull-up only raises, never limited the pull-up. A weaker access device does not help either: 0.15 um is no weaker than 0.2 um at 0.13 um, and a longer one leaks 50% more at 0.15 um.

## Rejected sizing: long pull-up, both NMOS at their least-leaking width

| Device | W/L (um) |
|---|---|
| pull-up | 0.15/1.0 |
| pull-down | 0.2/0.13 |
| access | 0.2/0.13 |

| Figure | Value | Run |
|---|---|---|
| Held cell, ff, 1.32 V, 85 C | 974 pA | `cell_leakage`, ff |
| Baseline read margin less JURAM's, tt, mean | +49.9 mV, limit -5 to 5 mV: missed | `baseline_match`, tt, 200 samples |
| Read margin at ff, 1.08 V, 85 C, mean / sigma / mean - 4 sigma | 72.7 / 13.5 / 18.7 mV, limit 60 mV: missed | `margins`, ff, 50 samples |

These were run on a copy of the project under `build/` with only the cell changed. This sizing saves 224 pA at ff but misses two rows that the first cut meets, so it was not adopted.

## Adopted sizing

| Device | W/L (um) | Reason |
|---|---|---|
| pull-up, PMOS | 0.3/0.45 | a longer or narrower one lowers the tt read margin below the baseline's least |
| pull-down, NMOS | 0.25/0.13 | the narrowest that keeps the tt read margin near 208 mV |
| access, NMOS | 0.2/0.13 | the least-leaking NMOS width |

Gamma = (0.2/0.13)^2 / ((0.3/0.45)(0.25/0.13)) = 1.85, with the pull-down 1.25 times as strong as the access device by W/L and the access device 2.3 times as strong as the pull-up. The baseline was matched again by its own rule: its pull-down went from 0.22 um to 0.2 um, the least leaking width whose mean read margin lies within 5 mV of JURAM's.

## Figures

All figures are from the schematic with estimated wire loads, run with `signoff sim signoff/juram.toml BENCH --corner CORNER` on 2026-12-24.

| Figure | Attempt 2 | Attempt 1 | Limit | Run |
|---|---|---|---|---|
| Standby leakage per bit, ff, 1.32 V, 85 C | 1147 pA | 1194 pA | at most 400 pA | `standby`, ff |
| Leakage against the thin baseline, ff, 1.32 V, 85 C | 0.68 (1152 pA against 1690 pA) | 0.70 | at most 0.5 | `baseline`, ff |
| Held cell, ff, 1.32 V, 85 C | 1152 pA: pull-down off 461 pA, access off 423 pA, pull-up off 163 pA, the rest gate current | 1198 pA | | `cell_leakage`, ff |
| Held cell, tt, 1.2 V, 27 C | 24.4 pA | 26.0 pA | | `cell_leakage`, tt |
| Held cell, ss, 1.08 V, 125 C | 118.4 pA | 122.5 pA | | `cell_leakage`, ss with `--at temp=125` |
| Baseline read margin less JURAM's, tt, mean | +0.87 mV | -1.4 mV | -5 to 5 mV | `baseline_match`, tt, 200 samples |
| Read margin, mean - 4 sigma, worst of 8 points | 84.1 mV (133.1 - 4 x 12.3, ff, 85 C) | 91.6 mV | at least 60 mV | `margins`, 200 samples |
| Write trip, mean - 4 sigma, worst of 8 points | 208.6 mV (289.7 - 4 x 20.3, ss, -40 C) | 205.8 mV | at least 100 mV | `margins`, 200 samples |
| Hold margin at 0.6 V, mean - 4 sigma | 227.5 mV (255.8 - 4 x 7.1, ss, -40 C) | 231 mV | above zero (stretch) | `hold`, 200 samples |

Once the drawn junction areas went into the schematic cell, the CI run of a clean clone of 640caab read the write trip at 208.4 mV (289.4 - 4 x 20.3, ss, -40 C), and the same read margin, hold margin, ratio and baseline gap as this table; it read standby on the extracted array, at 1147.7 pA.

The gain is the same at every corner: 4% at ff and 85 C, 6% at tt and 27 C, and 3% at ss and 125 C. No fast-corner gain was bought with a worse typical figure.

## Result

Both leakage rows are still missed, by a factor of 2.9 on standby leakage and 1.4 on the ratio. The standby figure is taken again on the extracted array once it is drawn.
