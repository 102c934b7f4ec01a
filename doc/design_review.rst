JURAM design review
===================

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults that they could show. A second reading
of the plan and the specification added the cases P1 to P3. Each row below gives the
failing case, its severity, the fix, the run that covers it and that run's result. A
result names the bench, the corner and the figure, and comes from the schematic with
estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 17 15

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - R1
     - serious
     - Bare NAND predecoders are low when selected, so address 0000 raised nine word lines and not line 0, and twelve lines stayed high with ``wl_en`` low.
     - Each predecoder is a NAND and an inverter, so its lines are high when selected.
     - ``rowdec`` at every corner (row ``rowdec_one_hot``); ``pattern_full`` at tt; the planted fault ``rowdec_address_swap``
     - ``rowdec``: 0 wrong lines at all five corners. The planted fault gives 4 wrong lines at every corner. ``pattern_full``: 512 of 512 at tt.
   * - R2
     - serious
     - ``se`` fell as precharge switched off, so a sense node at 0 V shared charge with a floating bitline and left it 130 to 230 mV low for the next read at ss.
     - ``se`` falls at 6.25 ns, 1.25 ns after precharge has turned on at 5 ns.
     - ``pattern_corner`` at ss, figure ``bitline_residual_mv``; ``sequencer`` checks the order
     - ``pattern_corner`` at ss: 0.31 mV of bitline difference as the word line opens, at most 1.28 mV over 8 samples. ``sequencer``: 0 failures; the planted late-precharge fault gives 250.
   * - R3
     - serious
     - With ``se`` low in a write, the sense nodes followed the bitline that the driver pulled low, so ``q`` took the written data and a read after a write passed without working.
     - The output latch sets and resets only while ``se`` is high. Every checked read follows a read of the opposite data, and bits count only by ``===``.
     - ``pattern_full``, ``pattern_corner``, ``access``
     - ``pattern_full`` 512 of 512 at tt and ``pattern_corner`` 96 of 96 at every corner, every checked read after opposite data. ``access`` at ss: both timed reads flip every ``q``. ``sense`` at ss: ``q`` held through a write in all 200 samples.
   * - R4
     - serious
     - The checkerboard depends only on ``a[0]``, so with ``a[3]`` stuck low words 8 to 15 alias rows 0 to 7 and still read back right.
     - March order: write up, read and write the inverse going up, read going down.
     - ``pattern_full`` and ``pattern_corner``; the planted decoder fault
     - ``pattern_full`` 512 of 512 and ``pattern_corner`` 96 of 96 in March order. The planted decoder fault fails ``rowdec_one_hot``.
   * - R5
     - serious
     - No run had the whole macro with mismatch, so a 30 mV split at ss, far below the sense amplifier's offset, still read back right.
     - ``pattern_mismatch`` runs the three-word run with 8 mismatch samples at ss. ``sense`` measures offset sigma over 200 samples and the split at ``se``, with a goal of 6 sigma.
     - ``pattern_corner`` (row ``pattern_mismatch``); ``sense``
     - ``pattern_mismatch``: 96 of 96 in each of 8 samples at ss. ``sense``: offset sigma 6.45 mV, smallest split 1025 mV, 986 mV above 6 sigma.
   * - R6
     - serious
     - An operating point from zero leaves both cells metastable at half the supply, and their crowbar current can give a ratio below 0.5.
     - Cells are written in a transient, and a figure prints only when every cell holds more than 0.9 of the supply.
     - ``standby``, ``baseline``
     - ``standby``: the weakest of 256 cells holds 1.32 V of 1.32 V. ``baseline``: both cells hold the full supply.
   * - R7
     - serious
     - The leakage budget held 10 pA for gate and junction current, while the kit's models have gate tunnelling and GIDL on and show a reverse short-channel effect.
     - ``cell_leakage`` splits the held current by device and mechanism before sizing. A cell above 400 pA starts the recorded attempts.
     - ``cell_leakage``; ``standby``
     - ``cell_leakage`` at ff: a 0.2 um NMOS held off leaks 423 pA at 0.13 um and 5.4 nA at 1 um, so length went into the pull-up only. ``standby``: 1194 pA per bit, above 400 pA. Attempt 1 is recorded and the row is pending.
   * - R8
     - serious
     - A baseline that could widen its access device would leak more and ease the ratio.
     - The baseline keeps access and pull-up at 0.15/0.13 um and widens only the pull-down.
     - ``baseline``, ``baseline_match``
     - ``baseline_match`` at tt: gap -1.4 mV with a 0.22 um baseline pull-down. ``baseline`` at ff: ratio 0.70, above 0.5. Attempt 1 is recorded and the row is pending.
   * - R9
     - serious
     - A 0.15/0.13 um access device has 28 mV of threshold sigma, so a 200 mV mean write trip left 76 to 92 mV at mean minus four sigma.
     - Budget a mean of at least 230 mV, or give the access device more area.
     - ``margins``, write-trip rows
     - ``margins``: the access device is 0.2/0.13 um. The worst write trip is at ss and -40 C, with a mean of 286.4 mV and 205.8 mV at mean minus four sigma.
   * - R10
     - minor
     - ``pattern_full`` needs 30 to 45 minutes on one thread.
     - Time a slice first, save only measured nodes, start it first in CI and record each bench's time.
     - CI log
     - ``pattern_full`` took 39 min at tt with four other simulations running. It is listed first, saves only the status bits, ``se``, ``wl_en`` and the bitlines, and each bench's time is in the datasheet. The whole CI run on a clean clone of commit 01dad9b took 36 min 25 s.
   * - R11
     - minor
     - The kit's Liberty has no file for the locked corners.
     - The slow file serves ss, sf and fs, the typical file tt and the fast file ff.
     - ``access``
     - The harness sets the flip-flop delay from the supply: 0.43 ns at 1.08 V, 0.29 ns at 1.2 V and 0.20 ns at 1.32 V. ``access`` at ss: 5.04 ns.
   * - R12
     - minor
     - Control buffers outside the macro could be powered apart and drop 0.04 mW from the power figure.
     - ``juram_ctrlbuf`` sits inside ``juram_macro`` on its supply.
     - ``power``
     - ``power`` at tt: 0.146 mW from the macro supply, buffers included.
   * - R13
     - minor
     - Hold stretch rows with bounds of their own read as met while mean minus four sigma was negative.
     - The rows carry no bound, and the datasheet states the recorded goal against zero.
     - ``hold``
     - ``hold`` at ss, 0.6 V: mean 257.1 mV, sigma 6.5 mV, 231 mV at mean minus four sigma, above zero.
   * - P1
     - serious
     - No checked read followed a write of opposite data, so the bitline difference left by a write helped every read, and a precharge that left 100 mV passed every row.
     - Before every checked read the pattern writes the opposite data to a word that already holds it, and the run prints the smallest split at ``se`` and what precharge leaves as the word line opens.
     - ``pattern_full``, ``pattern_corner``
     - ``pattern_full`` and ``pattern_corner``: every checked read follows a write of the opposite data. The smallest split at ``se`` is 1031 mV (fs), and the bitline difference as the word line opens is at most 0.44 mV over the five corners (ff) and 1.28 mV over the 8 mismatch samples at ss.
   * - P2
     - serious
     - Read access was timed from an edge 2.5 ns after the one that takes the address, so clock edge to data was 7 ns at ss while the row read 4.5 ns.
     - The address is taken and precharge released at 0 ns, ``wl_en`` rises at 1.25 ns and ``se`` at 3.75 ns, and access is timed from the accepting edge.
     - ``access`` at ss
     - ``access`` at ss: 5.04 ns from the accepting edge.
   * - P3
     - serious
     - Nothing told the user which of the four clock edges accepts a request, so a request at the wrong phase, or during a busy cycle, was lost without a sign.
     - ``juram_seq`` has a ``ready`` output, and a request is accepted when ``req`` and ``ready`` are both high at a rising ``CLK4X`` edge.
     - ``sequencer``: requests at every half-period phase, from idle and while busy
     - ``sequencer``: 0 failures over 100 requests and 879 checks, with requests raised at every half-period phase, from idle and while busy.
