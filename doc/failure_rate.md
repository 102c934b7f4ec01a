# Failure rate against supply

This file and `doc/failure_rate.png` are written by `make failure-sweep` (`scripts/failure_sweep.py`), together with the margins against supply in `doc/margins_vs_supply.md` and `doc/margins_vs_supply.png`.

The margin model (`model/margins.py`) simulates `juram_bitcell` on the mismatch-free low-voltage MOS corners at every supply below, at -40 C and 85 C, and takes each margin's sigma from its sensitivity to every device's threshold and the kit's threshold mismatch coefficients. A cell fails when its read margin, write trip or hold margin falls below zero on either side. The six side margins are taken as independent Gaussians, and the 256-bit array fails when any cell does.

The sweep took 10.6 CPU-minutes and 4.3 minutes of wall time. The largest distance of a simulated mean margin from its fitted cubic was 1.26 mV.

## Lowest supply for the array

Lowest supply from which the 256-bit array fails with a probability below 1e-06, found on a 5 mV grid of the fitted model.

| Corner | -40 C | 85 C |
|---|---|---|
| tt | 0.725 V | 0.625 V |
| ss | 0.810 V | 0.715 V |
| ff | 0.645 V | 0.600 V or below |
| sf | 0.800 V | 0.705 V |
| fs | 0.650 V | 0.600 V or below |

## Failure probability

The weakest margin is the one whose own failure probability is highest. The plot draws probabilities below 1e-40 at 1e-40.

| Corner | Temperature | Supply | Cell | 256-bit array | Weakest margin |
|---|---|---|---|---|---|
| tt | -40 C | 0.60 V | 8.60e-03 | 8.90e-01 | write |
| tt | -40 C | 0.66 V | 2.99e-05 | 7.63e-03 | write |
| tt | -40 C | 0.72 V | 8.66e-09 | 2.22e-06 | write |
| tt | -40 C | 0.78 V | 1.72e-13 | 4.40e-11 | write |
| tt | -40 C | 0.84 V | 1.96e-19 | 5.02e-17 | write |
| tt | -40 C | 0.90 V | 1.10e-26 | 2.81e-24 | write |
| tt | -40 C | 0.96 V | 2.60e-35 | 6.65e-33 | write |
| tt | -40 C | 1.02 V | 4.82e-39 | 1.23e-36 | read |
| tt | -40 C | 1.08 V | 3.60e-40 | 9.21e-38 | read |
| tt | -40 C | 1.14 V | 4.19e-41 | 1.07e-38 | read |
| tt | -40 C | 1.20 V | 6.08e-42 | 1.56e-39 | read |
| tt | -40 C | 1.26 V | 8.62e-43 | 2.21e-40 | read |
| tt | -40 C | 1.32 V | 9.33e-44 | 2.39e-41 | read |
| tt | 85 C | 0.60 V | 1.10e-07 | 2.81e-05 | write |
| tt | 85 C | 0.66 V | 6.58e-12 | 1.68e-09 | write |
| tt | 85 C | 0.72 V | 2.47e-17 | 6.32e-15 | write |
| tt | 85 C | 0.78 V | 1.96e-22 | 5.03e-20 | read |
| tt | 85 C | 0.84 V | 7.92e-24 | 2.03e-21 | read |
| tt | 85 C | 0.90 V | 6.00e-25 | 1.54e-22 | read |
| tt | 85 C | 0.96 V | 7.96e-26 | 2.04e-23 | read |
| tt | 85 C | 1.02 V | 1.76e-26 | 4.50e-24 | read |
| tt | 85 C | 1.08 V | 6.08e-27 | 1.56e-24 | read |
| tt | 85 C | 1.14 V | 3.10e-27 | 7.93e-25 | read |
| tt | 85 C | 1.20 V | 2.17e-27 | 5.56e-25 | read |
| tt | 85 C | 1.26 V | 1.96e-27 | 5.03e-25 | read |
| tt | 85 C | 1.32 V | 2.13e-27 | 5.46e-25 | read |
| ss | -40 C | 0.60 V | 7.23e-01 | 1.00e+00 | write |
| ss | -40 C | 0.66 V | 7.83e-02 | 1.00e+00 | write |
| ss | -40 C | 0.72 V | 5.92e-04 | 1.41e-01 | write |
| ss | -40 C | 0.78 V | 3.07e-07 | 7.87e-05 | write |
| ss | -40 C | 0.84 V | 1.02e-11 | 2.60e-09 | write |
| ss | -40 C | 0.90 V | 1.98e-17 | 5.07e-15 | write |
| ss | -40 C | 0.96 V | 2.12e-24 | 5.43e-22 | write |
| ss | -40 C | 1.02 V | 1.14e-32 | 2.91e-30 | write |
| ss | -40 C | 1.08 V | 2.70e-42 | 6.91e-40 | write |
| ss | -40 C | 1.14 V | 2.60e-52 | 6.67e-50 | read |
| ss | -40 C | 1.20 V | 1.03e-53 | 2.64e-51 | read |
| ss | -40 C | 1.26 V | 7.39e-55 | 1.89e-52 | read |
| ss | -40 C | 1.32 V | 7.06e-56 | 1.81e-53 | read |
| ss | 85 C | 0.60 V | 4.76e-03 | 7.05e-01 | write |
| ss | 85 C | 0.66 V | 9.73e-06 | 2.49e-03 | write |
| ss | 85 C | 0.72 V | 1.40e-09 | 3.58e-07 | write |
| ss | 85 C | 0.78 V | 1.17e-14 | 2.99e-12 | write |
| ss | 85 C | 0.84 V | 4.83e-21 | 1.24e-18 | write |
| ss | 85 C | 0.90 V | 8.57e-29 | 2.19e-26 | write |
| ss | 85 C | 0.96 V | 6.61e-35 | 1.69e-32 | read |
| ss | 85 C | 1.02 V | 3.42e-36 | 8.75e-34 | read |
| ss | 85 C | 1.08 V | 3.06e-37 | 7.83e-35 | read |
| ss | 85 C | 1.14 V | 4.19e-38 | 1.07e-35 | read |
| ss | 85 C | 1.20 V | 7.75e-39 | 1.99e-36 | read |
| ss | 85 C | 1.26 V | 1.70e-39 | 4.34e-37 | read |
| ss | 85 C | 1.32 V | 3.82e-40 | 9.79e-38 | read |
| ff | -40 C | 0.60 V | 1.97e-06 | 5.05e-04 | write |
| ff | -40 C | 0.66 V | 3.05e-10 | 7.81e-08 | write |
| ff | -40 C | 0.72 V | 3.24e-15 | 8.30e-13 | write |
| ff | -40 C | 0.78 V | 1.91e-21 | 4.89e-19 | write |
| ff | -40 C | 0.84 V | 6.48e-27 | 1.66e-24 | read |
| ff | -40 C | 0.90 V | 3.29e-28 | 8.42e-26 | read |
| ff | -40 C | 0.96 V | 3.25e-29 | 8.32e-27 | read |
| ff | -40 C | 1.02 V | 5.80e-30 | 1.48e-27 | read |
| ff | -40 C | 1.08 V | 1.73e-30 | 4.43e-28 | read |
| ff | -40 C | 1.14 V | 7.99e-31 | 2.04e-28 | read |
| ff | -40 C | 1.20 V | 5.24e-31 | 1.34e-28 | read |
| ff | -40 C | 1.26 V | 4.49e-31 | 1.15e-28 | read |
| ff | -40 C | 1.32 V | 4.62e-31 | 1.18e-28 | read |
| ff | 85 C | 0.60 V | 4.78e-13 | 1.22e-10 | read |
| ff | 85 C | 0.66 V | 1.43e-14 | 3.67e-12 | read |
| ff | 85 C | 0.72 V | 1.11e-15 | 2.83e-13 | read |
| ff | 85 C | 0.78 V | 1.41e-16 | 3.60e-14 | read |
| ff | 85 C | 0.84 V | 2.94e-17 | 7.53e-15 | read |
| ff | 85 C | 0.90 V | 9.90e-18 | 2.54e-15 | read |
| ff | 85 C | 0.96 V | 5.23e-18 | 1.34e-15 | read |
| ff | 85 C | 1.02 V | 4.20e-18 | 1.07e-15 | read |
| ff | 85 C | 1.08 V | 4.92e-18 | 1.26e-15 | read |
| ff | 85 C | 1.14 V | 8.08e-18 | 2.07e-15 | read |
| ff | 85 C | 1.20 V | 1.78e-17 | 4.55e-15 | read |
| ff | 85 C | 1.26 V | 5.00e-17 | 1.28e-14 | read |
| ff | 85 C | 1.32 V | 1.71e-16 | 4.38e-14 | read |
| sf | -40 C | 0.60 V | 5.86e-01 | 1.00e+00 | write |
| sf | -40 C | 0.66 V | 4.37e-02 | 1.00e+00 | write |
| sf | -40 C | 0.72 V | 2.42e-04 | 6.02e-02 | write |
| sf | -40 C | 0.78 V | 9.24e-08 | 2.36e-05 | write |
| sf | -40 C | 0.84 V | 2.13e-12 | 5.45e-10 | write |
| sf | -40 C | 0.90 V | 2.67e-18 | 6.83e-16 | write |
| sf | -40 C | 0.96 V | 1.64e-25 | 4.19e-23 | write |
| sf | -40 C | 1.02 V | 4.40e-34 | 1.13e-31 | write |
| sf | -40 C | 1.08 V | 4.52e-44 | 1.16e-41 | write |
| sf | -40 C | 1.14 V | 1.79e-48 | 4.59e-46 | read |
| sf | -40 C | 1.20 V | 1.41e-49 | 3.62e-47 | read |
| sf | -40 C | 1.26 V | 9.29e-51 | 2.38e-48 | read |
| sf | -40 C | 1.32 V | 3.80e-52 | 9.72e-50 | read |
| sf | 85 C | 0.60 V | 2.14e-03 | 4.22e-01 | write |
| sf | 85 C | 0.66 V | 3.04e-06 | 7.78e-04 | write |
| sf | 85 C | 0.72 V | 2.94e-10 | 7.53e-08 | write |
| sf | 85 C | 0.78 V | 1.59e-15 | 4.08e-13 | write |
| sf | 85 C | 0.84 V | 4.04e-22 | 1.03e-19 | write |
| sf | 85 C | 0.90 V | 4.26e-30 | 1.09e-27 | write |
| sf | 85 C | 0.96 V | 1.20e-32 | 3.07e-30 | read |
| sf | 85 C | 1.02 V | 1.45e-33 | 3.72e-31 | read |
| sf | 85 C | 1.08 V | 2.61e-34 | 6.68e-32 | read |
| sf | 85 C | 1.14 V | 6.68e-35 | 1.71e-32 | read |
| sf | 85 C | 1.20 V | 2.33e-35 | 5.96e-33 | read |
| sf | 85 C | 1.26 V | 1.06e-35 | 2.72e-33 | read |
| sf | 85 C | 1.32 V | 6.06e-36 | 1.55e-33 | read |
| fs | -40 C | 0.60 V | 2.01e-06 | 5.15e-04 | write |
| fs | -40 C | 0.66 V | 3.98e-10 | 1.02e-07 | write |
| fs | -40 C | 0.72 V | 6.36e-15 | 1.63e-12 | write |
| fs | -40 C | 0.78 V | 6.68e-21 | 1.71e-18 | write |
| fs | -40 C | 0.84 V | 1.16e-27 | 2.98e-25 | read |
| fs | -40 C | 0.90 V | 8.10e-30 | 2.07e-27 | read |
| fs | -40 C | 0.96 V | 2.31e-31 | 5.91e-29 | read |
| fs | -40 C | 1.02 V | 1.57e-32 | 4.01e-30 | read |
| fs | -40 C | 1.08 V | 2.10e-33 | 5.38e-31 | read |
| fs | -40 C | 1.14 V | 4.52e-34 | 1.16e-31 | read |
| fs | -40 C | 1.20 V | 1.26e-34 | 3.23e-32 | read |
| fs | -40 C | 1.26 V | 3.67e-35 | 9.40e-33 | read |
| fs | -40 C | 1.32 V | 8.83e-36 | 2.26e-33 | read |
| fs | 85 C | 0.60 V | 2.11e-12 | 5.40e-10 | read |
| fs | 85 C | 0.66 V | 2.46e-14 | 6.31e-12 | read |
| fs | 85 C | 0.72 V | 5.53e-16 | 1.42e-13 | read |
| fs | 85 C | 0.78 V | 2.33e-17 | 5.96e-15 | read |
| fs | 85 C | 0.84 V | 1.84e-18 | 4.70e-16 | read |
| fs | 85 C | 0.90 V | 2.64e-19 | 6.76e-17 | read |
| fs | 85 C | 0.96 V | 6.62e-20 | 1.70e-17 | read |
| fs | 85 C | 1.02 V | 2.73e-20 | 6.98e-18 | read |
| fs | 85 C | 1.08 V | 1.73e-20 | 4.43e-18 | read |
| fs | 85 C | 1.14 V | 1.57e-20 | 4.02e-18 | read |
| fs | 85 C | 1.20 V | 1.90e-20 | 4.87e-18 | read |
| fs | 85 C | 1.26 V | 2.84e-20 | 7.28e-18 | read |
| fs | 85 C | 1.32 V | 4.89e-20 | 1.25e-17 | read |
