JURAM design review
===================

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults that they could show. A second reading
of the plan and the specification added the cases P1 to P3. A review of the first cut
added R14 to R19, and a further reading of the plan, the built design and the sign-off
command's help added R20 to R27. A review of the plan for the retention mode and the taller bank added R28 to
R36, of which R34 and R35 belong to the taller bank. A review of the built retention mode and of the plan for the drawn periphery added R37 to R45, and a reading of the user documents added D1. Each row below gives the failing case, its severity, the
fix, the run that covers it and that run's result. A result names the bench, the corner
and the figure. Rows R1 to R13 and P1 to P3 were run on the schematic with estimated wire
loads; later rows say where the drawn array's extraction was used.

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
   * - R14
     - serious
     - No 6T cell on ``sg13_lv`` devices held at the full supply reaches 400 pA a bit at ff, 1.32 V and 85 C: two NMOS devices of every held cell sit off with the whole supply across them and leak at least 425 pA each.
     - Attempt 2 sizes the cell for the least leakage that the margin rows and the baseline match allow, and each attempt is a file of its own. The floor analysis is in the design notes.
     - ``standby``, ``baseline``, ``cell_leakage``; ``doc/attempts/leakage_1.md`` to ``leakage_3.md``
     - Attempt 2 (pull-down 0.25/0.13 um): ``standby`` at ff 1142.5 pA a bit on the extracted array (with gear integration; 1147.7 pA before), ``baseline`` 0.68. Attempt 3, the model's optimum over all six sizes with every margin row and the baseline match, is attempt 2's cell; with the margin rows alone it is a cell of 1070.9 pA a bit and 0.64 that misses the baseline match by 9.1 mV. Both rows stay missed after three attempts.
   * - R15
     - serious
     - Nothing measured what the battery sees while the radio sleeps: the array figure leaves out the decoder, the sense amplifiers, write drivers, precharge and buffers.
     - A ``sleep`` bench holds the whole macro idle with precharge on, and splits its supply current by block on a copy wired block by block.
     - ``sleep`` at ff and tt (project rows, recorded)
     - ``sleep``: 708 nA at ff (array 183, precharge 202, sense amplifiers 133, buffers 128, decoder 53, write drivers 9 nA) and 13.3 nA at tt, extracted array; the split adds up to the macro within 1%.
   * - R16
     - serious
     - With the NMOS sources and the substrate ties on one net, a later raised-source retention supply would need the core drawn again.
     - The ties are drawn on nets of their own, ``vsub`` and ``vnw``, apart from ``vss`` and ``vdd``.
     - LVS of ``juram_array``
     - ``signoff run signoff/juram_array.toml``: LVS match with the four supply ports apart; DRC 0 errors.
   * - R17
     - minor
     - ``rst_n`` goes straight to every flip-flop of ``juram_seq``, so a release near a clock edge is unbounded.
     - An asynchronous assert and a two-flop synchronised release.
     - ``sequencer``, ``flow``
     - ``sequencer``: reset released at ten phases of the clock (on a rising edge, 1 ps after it, 1 ps before the next and seven evenly spaced), 0 failures and 0 unknown output bits after each. ``flow``: recovery slack 0.587 ns and removal slack 0.152 ns on the routed sequencer, worst of the slow and fast corners with the 5 % derate.
   * - R18
     - minor
     - CI took 36 min against a 30 min aim, mostly ``pattern_full`` and the ``sense`` bisection.
     - Keep every sample and word; make each ``sense`` sample cheap, save only what is measured, start the longest bench first.
     - CI log
     - ``sense`` fell from about 27 to 3.4 CPU-s a sample with a secant search, the same 200 samples and offsets within 0.064 mV; the co-simulated benches halved (R27). A CI run stopped at ss sample 118 (timestep too small as ``se`` rose), so the column integrates by gear: all 200 samples pass, sigma 6.44 mV, smallest split 1008 mV. In CI ``sense`` took 19.7 run-minutes, ``pattern_full`` is now the longest bench and starts first; the 30-minute aim is missed (39 min 22 s in the CI run of 3dfb0e1, R27).
   * - R19
     - minor
     - The plan's timing table still showed the old schedule.
     - The plan follows the macro.
     - none
     - The plan is updated, and the pending key ``plan-timing`` is removed.
   * - R20
     - serious
     - With the ties on ``vsub`` and ``vnw`` in the layout but not in the schematic, LVS fails and the extraction floats the substrate and n-well.
     - ``juram_bitcell`` and ``juram_array`` have the ports ``vnw`` and ``vsub``; the macro and every deck tie them.
     - LVS of ``juram_array``; ``standby`` on the extraction
     - LVS match; ``standby`` at ff on the extracted array gives 1148 pA a bit against 1147 pA on the schematic.
   * - R21
     - serious
     - A resize of a drawn cell would leave the schematic and the layout apart.
     - ``layout/juram_array.py`` reads the six devices' sizes from ``spice/juram_bitcell.sp``.
     - LVS of ``juram_array``
     - LVS match at the adopted sizing and, in design runs, at eight other sizings (pull-up 0.15/0.13 to 0.3/1.0 um); attempt 2 was redrawn from the netlist. Attempt 3's margin-rows optimum was redrawn from its netlist in a copy and matched before its extracted standby figure was taken; it was not adopted.
   * - R22
     - serious
     - On this kit ``res`` and ``cap`` move only the kit's resistors and MIM capacitors, and the extraction has no corner, so an interconnect crossing would print the plain corner again.
     - The passive crossing scales the extracted wiring by 1.2 with ss devices and 0.8 with ff devices, stated as an assumption.
     - ``make crossings``
     - See ``doc/crossings.md``.
   * - R23
     - serious
     - The model bench has no mismatch seed, so it cannot simulate a sigma.
     - Sensitivities from deterministic gate offsets and the kit's mismatch coefficient.
     - ``model``; goals on the margin sigmas
     - Threshold offsets of 25 mV, one device at a time, and the kit's mismatch coefficients give sigmas of 0.97 to 1.00 of the 200-sample sigmas of ``margins`` and ``hold`` at all 17 locked points; the goals hold each ratio between 0.8 and 1.25. Means agree within 0.9 mV.
   * - R24
     - serious
     - A missed row may stand at a release only through three attempt records that are files.
     - Each leakage attempt is a file, ``doc/attempts/leakage_N.md``.
     - ``signoff run --release``
     - ``leakage_1.md``, ``leakage_2.md`` and ``leakage_3.md`` are written, each with its sizing, figures and runs.
   * - R25
     - minor
     - A reset synchroniser adds two clock edges to every co-simulated run.
     - Lengthen the co-simulated transients with the synchroniser.
     - pattern benches
     - The transients end 5 ns later (``pattern_full`` 985 ns, ``pattern_corner`` 245 ns, ``access`` 85 ns, ``power`` 195 ns). ``pattern_corner`` at ff finishes its last read at 238.8 ns and reads 96 of 96; ``access`` at ss finishes at 78.8 ns.
   * - R26
     - minor
     - The bridge delay follows the supply, so a crossing gets the wrong flip-flop delay, and the routed sequencer's clock tree is not in the access figure.
     - Crossings pass the delay of their process; the flow's clock-to-output replaces the bare flip-flop figure once routed.
     - ``access``, ``flow``
     - The bridges take the routed sequencer's latest clock-to-output from ``flow`` (0.761, 0.480 and 0.323 ns at the slow, typical and fast Liberty corners, clock tree and output buffers included), through ``tb/seq_delays.inc``, which the ``flow`` bench compares with the routed result. ``make crossings`` picks it by process. ``access`` at ss reads 5.365 ns, 0.33 ns more than with the bare flip-flop delay.
   * - R27
     - serious
     - CI may run on 2 cores with a 120-minute limit, and took 287 CPU-minutes.
     - Hold ``.ci/run`` under 180 CPU-minutes of user time, keeping every locked run; look for the pattern benches' time in solver settings.
     - CI log, user time
     - The sequencer clock is digital, since it reaches no transistor, which halved the co-simulated benches. Their step limit does not set their time: at tt ``pattern_corner`` took 509.8 CPU-s with 200 ps steps and 508.7 CPU-s with 400 ps, and ``trtol``, ``itl4``, ``abstol`` and ``vntol`` saved at most 2% (design notes). CI of a clean clone of 3dfb0e1, with the model and the flow added, took 208 CPU-minutes; with the retention benches, 0711569 took 202.6. ``reltol`` 2e-3 in the two pattern benches cut ``pattern_corner`` at tt from 346.5 to 229.9 CPU-s with splits within 1 mV (design notes). CI of a clean clone of d2a4ae0: 151.8 CPU-minutes of user time and 43.0 minutes of wall time on 8 cores, at most four simulations at once, exit 0, within the 180 CPU-minute limit; of ab1270d, with the tall array's netlist, drawing and rule measure, 157.2 and 44.4; the 30-minute wall-time aim is missed. Per-bench times are in the datasheet.
   * - R28
     - serious
     - With a footer on the periphery, the clamps would pull against pull-ups on the supply: each word-line driver's and output latch's PMOS leaks into its clamped drain, about 110 nA at ff before any cell, and the precharge has no ``vss`` to gate.
     - A thick-oxide header feeds the periphery's rail ``vddp``, which a discharge device holds at 0 V through retention, so every clamped node has lost its pull-up; the gated blocks' n-wells stay on ``vdd``.
     - ``retention`` at ff and tt, split by block with the clamps' current
     - CI run of a clean clone of d2a4ae0: at ff, 1.32 V and 85 C the macro draws 89.8 nA (350.6 pA a bit), of which the array 58.5 nA, precharge 16.2 nA, header 9.6 nA, ungated control 3.3 nA and the gated n-wells 2.1 nA; ``vddp`` sits at 0.02 mV and the clamps return 6.3 nA of gate current from the precharge and access devices. At tt 2.04 nA (7.97 pA a bit). The stretch rows (150 pA at ff, 5 pA at tt) are missed and printed as such.
   * - R29
     - serious
     - With the precharge gated, the write-driver stacks drain the floating bitlines, so each cell's access devices lose their reverse bias and the cell draws 0.3 to 0.6 nA a bit more.
     - The precharge stays on ``vdd`` and a clamp holds its gate low through retention.
     - ``retention`` (lowest bitline, precharge share); ``wake_cycle`` (bitlines through a sleep)
     - CI run of d2a4ae0: the lowest bitline in retention is at the supply at ff and tt (1320 and 1200 mV); the precharge share is 16.2 nA at ff. ``wake_cycle`` at tt: the bitlines stay within 0.144 mV of the supply through its sleep.
   * - R30
     - serious
     - Rails set by diodes follow the array's current, not the supply: moving both rails leaves the cells near 0.3 V at ss, 1.08 V and -40 C.
     - Only ``vssa`` moves, on a thick-oxide diode sized for the hold margin at the cold, low-supply end; the cell voltage is held at every corner, both supply ends and both temperature ends.
     - ``retention`` row ``retention_cell_voltage`` (20 points); ``retention_hold`` at 1.08 V, every corner, -40 and 85 C
     - CI run of d2a4ae0: the least cell voltage over the 20 points is 573.8 mV (sf, 1.08 V, 85 C), against the 540 mV bound; ``retention_hold`` at that bound gives a mean - 4 sigma of 136.9 to 210.7 mV at the ten points, all above 100 mV.
   * - R31
     - serious
     - An isolation PMOS on a gated ``se`` would tie a bitline at the supply to a sense node, and a gated PMOS with its n-well on ``vddp`` would lift the rail through its drain junction.
     - Every gated PMOS has its n-well on ``vdd``; the isolation gate is a NAND on ``vdd`` of ``se``'s first stage and ``hold_b``, high through retention; the isolation devices are 0.3/0.5 um to cut their leakage from the bitlines.
     - ``retention`` (``vddp``, gated blocks' share)
     - CI run of d2a4ae0: the gated blocks' n-wells draw 2.1 nA from ``vdd`` at ff and return 1.4 nA into ``vddp``, which the discharge device holds at 0.02 mV. In ``wake_cycle`` ``q`` stays at 0 mV through sleep.
   * - R32
     - serious
     - ``vssa`` settles on leakage over microseconds to milliseconds, so a co-simulated sleep of a few hundred nanoseconds never reaches retention and the wake rows pass without testing it.
     - ``wake`` starts from the retention operating point (sequencer in reset, ``slp`` high, cells holding the checkerboard, rails free) and fails unless ``vssa`` and ``vddp`` start at their sleep levels; ``wake_cycle`` covers entry after writes.
     - ``wake`` at every corner; ``wake_cycle`` at tt
     - CI run of d2a4ae0: each ``wake`` run starts with every cell across its full rails and ``vssa`` at 427.6 to 505.1 mV, ``vddp`` below 0.03 mV, and reads 272 of 272 bits back at all five corners, 9.96 to 9.98 ns from ``slp`` to ``ready``, with a rush ratio of 0.58 to 0.79. ``wake_cycle``: 64 of 64 bits after writes, 17.5 ns of retention and the wake-up.
   * - R33
     - minor
     - ``sleep`` taken at an edge where no request is accepted also matches an edge 2.5 ns into a read, so ``q`` would be clamped with ``se`` high.
     - ``sleep`` is sampled only while ``ready`` is high, and a request at the same edge wins.
     - ``sequencer`` (Icarus): ``sleep`` raised at every phase of a read and of a write; the planted fault ``sequencer_early_ready``
     - ``sequencer``: 0 failures, 0 unknown bits, with ``sleep`` raised at 9 offsets around each of a read and a write. The planted early-ready fault gives 110 failures.
   * - R34
     - serious
     - CI could not hold the taller bank as first planned.
     - Six rows of the tall array in CI, each tall deck timed on a 50 ns slice first; the tall co-simulated rows in ``regress/juram64.toml`` (R45).
     - CI log; slice timings
     - Slices of 50 ns, design runs of 2026-12-25 with the extracted 64-row array: the three-word run at tt took 146.6 against 32.8 CPU-s of analysis for the 16-word macro (4.5 times, 1726 against 1657 iterations), and the wake-up at ss 807 against 104 CPU-s, of which the operating point 669 against 60 s. CI run of a clean clone of 4ed5acf: ``array64`` took 14.3 run-minutes over three corners and ``rowdec6`` with its fault 16.5, and the whole run 153.8 CPU-minutes of user time (46.8 minutes of wall time).
   * - R35
     - minor
     - The 6-bit decoder's low group needs a NAND4, and no row would check all 64 addresses.
     - NAND4; a ``rowdec6`` bench over all 64 addresses, with ``wl_en`` and the address fed through the macro's own buffers.
     - ``rowdec6`` at every corner (rows ``rowdec6_one_hot`` and ``rowdec6_delay``); the planted fault ``rowdec6_predecode_cross``
     - CI run of 4ed5acf: 0 wrong lines at all five corners; slowest word line 0.308, 0.448, 0.235, 0.370 and 0.401 ns after ``wl_en`` at tt, ss, ff, sf and fs, within the 0.5 ns of the 16-word decoder. The planted crossing of words 8 to 15 with 16 to 23 gives 32 wrong lines at every corner.
   * - R36
     - minor
     - The plan called the thick-oxide switches two orders better than ``sg13_lv`` ones; its own table gives about 25 times.
     - Stated as measured.
     - none
     - The datasheet states the switches' off currents as the benches measure them (source switch 1.0 nA at ff with ``vssa`` across it).
   * - R37
     - serious
     - The output latch of ``juram_sa`` keeps the last read through retention: its thick-oxide clamp loses to the latch's own PMOS while ``vddp`` decays, so after a read of ones and a long sleep ``q`` is near the supply before the first read, and at ss and sf a read back loses bits.
     - ``hold_b`` as a third input of the NAND that makes ``qb``, so that the latch resets itself when ``hold`` rises; ``wake_cycle`` reads ones before a sleep that empties ``vddp``, at tt, ss and sf, and ``wake`` starts with the latches at 1 as well as 0.
     - ``wake_cycle`` at tt, ss and sf; ``wake``
     - Open, not repaired or rerun yet (pending ``sense-latch-retention``). Today's ``wake_cycle`` writes before it sleeps and ``wake`` starts with the latches at 0, so CI does not see it.
   * - R38
     - minor
     - The cell differential dips to 549.0 mV at sf, -40 C through the wake-up, while the cell-voltage row reads only the operating point.
     - A row on the least cell differential through the wake transient, at least 540 mV, at every corner of ``wake``.
     - ``wake``
     - Open, not built yet.
   * - R39
     - minor
     - Stale claims in comments and the datasheet (switch on-resistance, isolation leakage, rail-bias voltages, no periphery node floating, hold and discharge times, the rise of ``vssa`` in a read).
     - Each claim restated from a named run, or removed.
     - none
     - Open, not restated yet.
   * - R40
     - minor
     - ``tb/array.sp`` ties the body of its enable NAND's upper NMOS to ``vdd``.
     - Body to ground, the ss time step fixed with the solver, the pending key gone.
     - ``array_read_write``
     - Open (pending ``array-bench-body``). ``tb/array64.sp`` has the body on ground and passes at tt, ss and ff.
   * - R41
     - serious
     - A decoder tiled at 1.52 um from row 0 misses the array's tie rows, so its word lines land 1.36 um off from row 8 on (10.9 um at row 63 of the tall bank), which only the assembled macro's LVS would show.
     - The decoders follow the array's rows, tie rows included, from one constants module.
     - LVS of the assembled macro
     - Open: no decoder is drawn yet.
   * - R42
     - serious
     - The floorplan put the control buffers and the header in a top strip while their loads sit in the column strip at the bottom, so ``se``, ``iso`` and ``d`` would run 80 to 170 um that no extraction or estimate holds.
     - ``juram_colbuf`` beside the column strip, ``juram_rowbuf`` beside the decoder, ``juram_pgate`` in the corner between them.
     - ``colbuf``, ``rowbuf``; the assembled macro's rows
     - Open: the periphery is not drawn yet.
   * - R43
     - serious
     - The parent netlists estimate wire for a 2.6 um column and count wire that drawn leaves will hold.
     - Estimates restated for the drawn 3.21 um column, counting only wire outside the drawn leaves; later the assembled extraction in their place.
     - every macro row, before and after
     - Open (pending ``drawn-periphery``). ``juram64_macro`` carries the same estimates as ``juram_macro``.
   * - R44
     - serious
     - One 1/4 um thick-oxide rail diode under 1024 cells leaves 538.8 mV (sf, 1.08 V, -40 C) and 491.6 mV (85 C) across the cells, below the 540 mV at which ``retention_hold`` judges them.
     - ``juram_railbias64``: the same source switch and four such diodes, each a device of its own; the tall bank's cell voltage at both supply and temperature ends of every corner, with its current split.
     - ``retention64`` (``make regress``)
     - ``make regress`` of 2026-12-25 on 4ed5acf: the least cell voltage over the 20 points is 573.6 mV (sf, 1.08 V, 85 C), 574.9 mV at sf, 1.08 V, -40 C, against the 540 mV bound; 263.7 pA a bit at ff, 1.32 V, 85 C with ``vssa`` at 503.4 mV, of which the array 234.0 nA of 270.0 nA.
   * - R45
     - serious
     - CI cannot hold every row of the tall bank and the drawn blocks: about 300 CPU-minutes against 180.
     - A ledger of configurations from measured minutes; the tall co-simulated rows in ``regress/juram64.toml`` under ``make regress``; CI keeps the tall array and ``rowdec6`` with its fault.
     - CI log, user time; the datasheet's bench times
     - CI run of a clean clone of 4ed5acf: 153.8 CPU-minutes of user time and 46.8 minutes of wall time, exit 0, with ``juram_array64`` and ``juram64`` in CI. The tall co-simulated rows ran in ``make regress`` on 2026-12-25: 13 of 13 rows met, 242 CPU-minutes of user time and 63.4 minutes of wall time.
   * - D1
     - minor
     - The documents said every ``q`` is clamped low through retention, and named no load on ``q`` behind the read access.
     - Restated: ``q`` keeps the last read at ss and sf (R37); the load named.
     - none
     - Documents only.
