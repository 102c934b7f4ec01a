# Leakage attempt 3: the model's constrained optimum

This attempt asks the fitted model for the `juram_bitcell` sizing with the least hold leakage at ff, 1.32 V and 85 C, over all six widths and lengths, that still meets every margin row with mean minus four sigma. It starts from attempt 2 (pull-up 0.3/0.45 um, pull-down 0.25/0.13 um, access 0.2/0.13 um).

## Search

`python3 -m model.optimise` (`model/optimise.py`) minimises the leakage model of `model/juram_model.py`, fitted at ff, 1.32 V and 85 C on drawn devices, over the logarithms of the six sizes, each between 0.15 (width) or 0.13 (length) and 1.0 um. Its constraints come from the margin model of `model/margins.py`, simulated for each trial cell at the eight locked margin points (ss, ff, sf and fs at 1.08 V, -40 C and 85 C): read margin mean minus four sigma at least 60 mV and write trip mean minus four sigma at least 100 mV. The baseline match adds one more. The thin minimum-length baseline cannot read below the tt read margin of attempt 2's cell by more than about 0.9 mV at any width (the model gives 196.2 mV for the thin cell against 195.5 mV, and 193.9 mV with its pull-down narrowed to 0.18 um), and the row `baseline_read_margin_gap` allows 5 mV, so the tt read margin at 1.2 V and 27 C may fall by at most 4.1 mV. The search keeps 1 mV of that back and allows 3.1 mV.

Each step takes the sensitivity of every constraint to every size from the margin model (steps of 10% in each size), solves the linearised problem with scipy's SLSQP inside a trust radius, rounds the result to the 0.01 um drawing grid, and simulates it. A step is kept only when the simulated margins meet every constraint and the leakage falls. Two searches were run on 2026-12-24, each of 3 steps and 22 simulated sizings (about 17 CPU-minutes each):

| Search | Step | Trust radius (log) | Sizing, pull-up / pull-down / access (um) | Model leakage | Worst constraint slack | Kept |
|---|---|---|---|---|---|---|
| every margin row and the baseline match | start | | 0.3/0.45, 0.25/0.13, 0.2/0.13 | 1124.8 pA | 3.1 mV (tt read margin) | |
| | 1 | 0.3 | 0.29/0.44, 0.23/0.13, 0.18/0.13 | 1105.4 pA | -0.4 mV (tt read margin) | no |
| | 2 | 0.15 | 0.29/0.44, 0.23/0.13, 0.18/0.13 | 1105.4 pA | -0.4 mV (tt read margin) | no |
| | 3 | 0.075 | 0.28/0.44, 0.23/0.13, 0.19/0.13 | 1092.7 pA | -1.4 mV (tt read margin) | no |
| margin rows alone | start | | 0.3/0.45, 0.25/0.13, 0.2/0.13 | 1124.8 pA | 26.6 mV (read, ff, 85 C) | |
| | 1 | 0.3 | 0.22/0.52, 0.21/0.13, 0.19/0.13 | 1026.3 pA | -1.1 mV (read, ff, 85 C) | no |
| | 2 | 0.15 | 0.26/0.52, 0.22/0.13, 0.2/0.13 | 1053.2 pA | 8.1 mV (read, ff, 85 C) | yes |
| | 3 | 0.15 | 0.22/0.52, 0.21/0.13, 0.19/0.13 | 1026.3 pA | -1.1 mV (read, ff, 85 C) | no |

Both NMOS lengths stayed at 0.13 um in every step, since a longer NMOS leaks more in this kit. With the baseline match, no sizing on the drawing grid near attempt 2 leaks less and meets every constraint: the model's optimum is attempt 2's cell. The tt read margin, which a narrower pull-down or a weaker pull-up lowers, binds at once.

## Margin rows alone

Without the baseline match the model finds pull-up 0.26/0.52 um, pull-down 0.22/0.13 um and access 0.2/0.13 um, with 6% less leakage. This cell was simulated in a copy of the project under `build/`, with the junction areas that `layout/juram_array.py` prints for it, its array redrawn and matched (netgen: circuits match uniquely), on 2026-12-24:

| Figure | Margin-rows optimum | Attempt 2 | Limit | Run |
|---|---|---|---|---|
| Standby leakage per bit, ff, 1.32 V, 85 C | 1070.9 pA, extracted (model 1053.2 pA) | 1142.5 pA, extracted (model 1124.8 pA) | at most 400 pA | `standby`, ff |
| Held cell, ff, 1.32 V, 85 C | 1079.4 pA (model on schematic devices 1062 pA) | 1152.2 pA | | `cell_leakage`, ff |
| Leakage against the thin baseline | 0.639 (1079.5 against 1689.7 pA) | 0.682 | at most 0.5 | `baseline`, ff |
| Baseline read margin less JURAM's, tt, mean of 200 samples | +14.1 mV: missed | +0.87 mV | -5 to 5 mV | `baseline_match`, tt |
| Read margin, ff, 1.08 V, 85 C, mean / sigma / mean - 4 sigma | 117.6 / 13.1 / 65.3 mV | 133.1 / 12.3 / 84.1 mV | at least 60 mV | `margins`, ff, 200 samples |

Each run is `signoff sim signoff/juram.toml BENCH --corner CORNER` in that copy. The cell misses the baseline match, a row that attempt 2 meets, and the thin baseline cannot be re-matched to it: the least tt read margin of a minimum-length cell is about 194 mV in the model, 12 mV above this cell's 182 mV. It still misses both leakage rows, so it is not adopted.

## Result

Attempt 3 keeps attempt 2's cell. Both leakage rows stay missed, with standby leakage at 1142.5 pA a bit against 400 pA and the ratio at 0.68 against 0.5. Without the baseline match the least the margins allow is about 1071 pA a bit and a ratio of 0.64, still a factor of 2.7 and 1.3 from the limits. The floor analysis is in the design notes ("Cell leakage above 400 pA per bit").
