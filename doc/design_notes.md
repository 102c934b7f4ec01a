# JURAM design notes

Each note records a design failure met while building JURAM, with its cause and the fix. Figures name the bench and corner that gave them.

## Cell leakage above 400 pA per bit (floor analysis)

The `cell_leakage` bench at ff, 1.32 V and 85 C shows that no sizing of a 6T cell on `sg13_lv` devices reaches 400 pA per bit. The NMOS devices have a strong reverse short-channel effect. A 0.2 um wide NMOS held off with its drain at the supply leaks 423 pA at 0.13 um, 1.7 nA at 0.2 um and 5.4 nA at 1 um, and the gate current of an on pull-down grows from 45 pA to 1.7 nA over the same range. Against width at 0.13 um, the same device leaks 526 pA at 0.15 um, 425 pA at 0.2 um and 528 pA at 0.3 um, so 0.2 um is the least-leaking NMOS in the kit.

A held cell always has two such NMOS devices off with the full supply across them. On its 0 side the access device sits between the bitline at the supply and the 0 node. On its 1 side the pull-down sits between the 1 node and ground. Neither can be turned further off without a second supply, so their floor is about 850 pA at the least-leaking width, before the pull-up is counted. Only the PMOS pull-up gains from length, from 1.6 nA at 0.13 um (0.3 um wide) to 56 pA at 0.15/1.0 um.

Attempt 1 (`doc/attempts/leakage_1.md`) kept both NMOS devices at 0.13 um and put the length into the pull-up, and drew 1194 pA per bit (`standby`, ff). Attempt 2 (`doc/attempts/leakage_2.md`) found that the binding limit is the tt read margin that the thin baseline needs to be matched at all, not the write trip, and narrowed the pull-down from 0.28 to 0.25 um. It draws 1142.5 pA per bit on the extracted array. Attempt 3 (`doc/attempts/leakage_3.md`) asked the fitted model for the least-leaking sizing over all six widths and lengths: with the baseline match it returns attempt 2's cell, and with the margin rows alone it finds a cell of 1070.9 pA a bit that misses the baseline match. Both rows therefore stay missed after three attempts, at 1142.5 pA a bit and 0.68.

## Leakage ratio against the thin baseline above 0.5

The baseline keeps its access device and pull-up at 0.15/0.13 um. Its read margin at tt is at least about 208 mV whatever its pull-down width, because a narrower NMOS has a lower threshold, so a 0.15 um pull-down is no weaker than a 0.2 um one. The JURAM cell must reach that margin for the baseline to be matched at all, and its long pull-up costs read margin. A cell with a 0.15/1.0 um pull-up and both NMOS at 0.2 um would leak 974 pA, but its tt read margin is 50 mV below the least baseline's, so no baseline could be matched to it. With the baseline's pull-down at 0.2 um (`baseline_match`, tt: gap +0.87 mV over 200 samples) the ratio is 0.68 (`baseline`, ff). The two NMOS devices that both cells share set a floor near 0.5 even for an ideal pull-up. The row stays pending.

## Margin benches printed the wrong supply

The first `margins` deck swept its forcing source to `$&vdd`, which the control section reads as the node vector `vdd`, not the corner's supply. The sweep stopped at a few hundred nanovolts and `juram/butterfly.py` refused every curve as truncated. The decks now pass the supply through `.csparam supply = {vdd}`.

## Row decoder drew more than the array's leakage budget

With every device at 0.13 um, the decoder drew 119 nA idle at ff and 85 C, more than the 102 nA that 256 cells at 400 pA may draw, mostly through the sixteen off PMOS devices of the word-line drivers. PMOS devices that sit off while idle are now 0.2 um long, which quarters their leakage and keeps two thirds of their drive at ss. The decoder now draws 53 nA, and its word-line delay at ss rose from 0.354 ns to 0.398 ns (`rowdec`).

## A comparison in a control section wrote a file

In the `rowdec` deck, `let finished = ... > 79.9e-9` was taken as output redirection. It wrote a file named `79.9e-9` and made the check always pass. The decks use `gt`, `lt` and `eq` in control sections.

## linearize hid earlier vectors

`linearize` makes a new plot, so vectors defined before it are no longer found. The `rowdec` deck prints its delay before it linearizes, and works out the supply level again afterwards.

## Word-line delay read 25 ps slow

With a 100 ps maximum step at the default tolerance, the `rowdec` delay read about 25 ps slower than a 5 ps reference step. With `reltol=1e-4` the same step lands within 3 ps of it at tt, and the deck runs in about 5 s.

## A 37-bit co-simulation port hung ngspice

The Icarus bridge of ngspice holds each port of the co-simulated module in 32 bits. A 37-bit output port made ngspice hang at the start of the transient. `juram_pattern` therefore has one 18-bit input and two outputs, a 24-bit drive vector and a 13-bit status vector.

## vvp crashed on a return inside a loop

In Icarus 13, a function that declared an `int` inside a `for` loop and returned from inside the loop made vvp stop with a segmentation fault. The pattern's functions declare their variables at the top and return once, at the end.

## A count declared with an initial value kept growing

An `int x = 0;` declared inside an `always` block is set to 0 only once, so a count carried over between uses. Icarus warns about it. Such variables are declared first and assigned on their own.

## Loop vectors vanished after a transient

In the `sense` deck, vectors made by `let` after a `tran` belong to that run's plot and disappear at the next `tran`, so the bisection lost its step size ("&step: no such variable"). Every loop and result vector is created before the first `tran`.

## A correct q failed against the failed-measure marker

The `sense` deck starts each measure at -1 so that a failed measure can't leave a stale number. A correct q of -8 uV then failed a check written as `< 0`. The check is now `< -0.5`.

## The bitline split is far above the plan

The plan assumed about 5 uA of read current and 300 mV at `se` at ss. The JURAM cell reads with about 20 uA there, so a bitline is nearly at 0 V when `se` rises 2.5 ns after `wl_en` (split 1025 mV at least over 200 samples in `sense` at ss). The latch sees less, because the low sense node follows its bitline through the PMOS isolation device only down to about 0.64 V. The margin costs power, and the power row still holds.

## Precharge figure caught the data lines' kick

The first pattern figure sampled the bitlines as `pc_b` rose and read 9 mV of difference at tt. The cause was the write drivers: in a write cycle `d` changes on the same clock edge, and its gates kick one bitline by a few millivolts. No read sees it, because `d` does not change in a read cycle. The figure is now taken as `wl_en` rises in each checked read.

## The array's LVS refused the estimated wire loads

With the lumped bitline and word-line capacitors still in `spice/juram_array.sp`, the array's LVS failed because the schematic held ideal elements that can't be drawn. The drawn array matched a copy without them. `scripts/make_array.py` now types out the cells alone, and the extraction gives the wires: 8.5 to 8.8 fF a bitline against the 6.4 fF estimated, and about 20 fF a word line against 8 fF.

## Metal1 too close at the n-well strap

The first DRC run of the drawn array found three M1.b errors at its right edge, one per tie row. The Metal1 landing under the `vnw` strap's via lay 155 nm from the edge column's `vsub` line, which runs 0.47 um past the array edge to cover the half substrate tie there. The strap now sits beyond the end of that line by the Metal1 space.

## No butted contact on poly

The kit's logic rules allow no contact that lands on poly and diffusion at once, so the cross-coupling of the cell uses separate poly contacts joined by Metal1. This sets the cell's height together with the pull-ups.

## The sense bench's bisection took most of its time

The `sense` bench bisected each sample's offset in 12 transients with the idle column loaded, about 27 CPU-s a sample. The column and the offset stage are now loaded apart, and a secant search ends on a bracket of at most 80 uV in 3 to 7 trials, about 3.4 CPU-s a sample. Offsets agree with the old deck within 0.064 mV on the same 24 seeds.

## Six digits of a substituted level

A level written into a source as text with `$&` keeps only six digits, which is 10 uV at 1.08 V and too coarse for an 80 uV bracket. The `sense` deck sets each bitline's fall as the gain of a controlled source with `alter`, which keeps full precision.

## Removing lines moved the mismatch of the others

Deleting the offset stage's lines from the column run changed the column's mismatch draws (seed 1 split 1050.49 to 1049.22 mV). The `sense` deck leaves a stage out with `.if`, whose lines still take their draws, so both stages keep the draws they have with everything loaded.

## Shielded separation checks hid neighbours

In `layout/rules.py`, KLayout's separation check between a metal and its own wide parts found nothing with shielding on, because the coincident edges hid every neighbour, so two wide lines and notches were missed. The check runs with shielding off.

## Grown ties merged before rounding

Growing all substrate ties by 20 um and rounding the corners after they merged missed the corners where two grown ties meet (148 um2 wrong on the kit's 256 x 16 SRAM). Each tie is now grown and rounded on its own, which matches an exact circle sum within 1 nm.

## A region interacting with itself

`Region.interacting` called with the same region object returned nothing, so a case with no contacted ties missed its N+ areas. With no ties, `layout/rules.py` now reports every N+ area directly.

## A command bench must read the netlist

signoff refuses the figures of a command bench that never reads `$SIGNOFF_NETLIST`, and `layout/rules.py` measures the GDS, so the `rules` bench of `signoff/juram_array.toml` gives no value. Its two rows stay pending with a `tool:` reason, and `make rules` runs the same script on the drawn array in `make test`, failing on any violation.

## Sleep bench stalled in gmin stepping

On the extracted array the `sleep` bench's operating point, held to the checkerboard by `.ic`, stalled in dynamic gmin stepping at tt for over 15 minutes. Starting the transient with `uic` instead ran quickly but was wrong: the node between a write driver's two off NMOS devices starts at 0 V and needs far longer than the run to leak to its level, so the drivers read -1.3 nA and the whole macro 28 nA against 13.3 nA. The bench keeps the operating point and uses KLU, with which it converges in seconds at both corners.

## The analog clock edge set the pattern benches' step

In the co-simulated benches about half the time points went to the edges of the 400 MHz clock, which the bench made as an analog pulse through 50 ohm and 80 fF, only to turn it back into a digital signal for the sequencer at once. The clock reaches no transistor, so it is now made digital by a `d_osc` with the same edges (rising at 1.275 ns and every 2.5 ns after). `access` times from an undriven analog copy of that clock, which crosses half supply at the same instants. Every deck also lets its steps grow to 400 ps between operations, where the 100 ps print step had capped them. On the extracted array `pattern_corner` fell from 540 to 249 CPU-s at ss and from 419 to 286 CPU-s at tt. The smallest split moved by 0.2 mV at most, the bitline residual by 0.01 mV, and read access at ss by 2 ps (5.037 to 5.035 ns).

## A sense sample stopped as se rose

The CI run of 1cab6f6 failed because `sense` sample 118 at ss stopped its column run with "timestep too small" at 4.95 ns, as se rose, so neither sense row had a figure. The sample's offset search had finished. The column run now integrates by gear (`option method=gear` before its transient), as the tool notes advise for SG13G2 MOS transients; sample 118 then reads a split of 1055.8 mV, as it does with 50 ps steps (1055.9 mV) or a relative tolerance of 1e-4 (1055.8 mV). All 200 samples pass: sigma 6.44 mV (unchanged), smallest split 1008.1 mV against 1012.9 mV before, in 10.1 CPU-min (`signoff sim signoff/juram.toml sense --corner ss`, 2026-12-24).

## A co-simulation stepped back

At the crossing ff, 1.32 V, 85 C with the wiring scaled by 0.8, `pattern_corner` read 96 of 96 bits, but `d_cosim` printed "time reversal" twice, each as `wl_en` rose: a SPICE step that ended past the clock edge had already run Icarus forward, and the shortened step that followed did not converge, so SPICE fell back 78 ps (and 108 ps) behind Icarus. The sequencer's outputs still land at the right time, since `d_cosim` schedules them from Icarus's own time, but an input in that gap would reach Icarus late, so the run has no figure. The CI run of a clean clone of 8eb2523 then met the same at the locked corners: five reversals at ff, and at fs a stop with a timestep too small at 6.1 ns; each repeated when run again outside CI, so these runs are repeatable; no earlier record of runs at ff and fs with 400 ps steps was kept. With the print step as the only cap (100 ps), with or without the analog clock, ff stopped at 0.97 ns; `method=gear` gave four reversals at the crossing, and the default solver instead of KLU ran far slower. `pattern_corner` now takes steps of up to 200 ps: it passes at all five locked corners (ff 569, fs 506, tt 574, sf 579 CPU-s, seven runs sharing the cores), in the eight ss samples, and at the crossing (592 CPU-s). `pattern_full`, `access` and `power`, each run at one corner, pass with 400 ps steps and keep them.

## The standby tail rang under the trapezoidal rule

While the model was fitted, its copy of the `standby` run disagreed with an operating point of the same held array: the trapezoidal rule left the supply current swinging by about 79 uA from one time point to the next in the held tail, and the tail average kept several nanoamps of it. The `standby` bench read 1147.7 pA a bit at ff, where an operating point gives 1142.5 pA, and the model's copy read 28.1 pA against 23.35 pA at tt and 5.9 pA against 1.86 pA at ss. Both now integrate by gear (`option method=gear`), and every window of the tail then gives the operating point's figure: `standby` reads 1142.5 pA at ff (`signoff sim signoff/juram.toml standby --corner ff`, 2026-12-24). The same change left `baseline` and `cell_leakage` at ff (1152.2 pA against 1689.7 pA) and every `sleep` share at tt unchanged, so those benches keep the trapezoidal rule.

## The model's devices were schematic devices

The first fit of the leakage model used the kit's devices as a schematic places them, and missed the extracted array by 5.6% at ss and 7.4% at sf, where gate current is most of the leakage. The extraction's devices carry `pre_layout=0`, which in this kit shortens the gate overlap and cuts the edge tunnelling by about 30%. The model bench now reads the flag from the array in its netlist and gives its own sweep devices the same, and the error fell below 1.6% at every corner.

## A planted cell fault crashed the model

The first planted fault typed the pull-ups 3 um wide for 0.3 um. The margin model read a write trip near 0 V at ss, as meant, but the leakage model refused a width outside its fitted 0.15 to 1.0 um and the bench stopped, and signoff counts a crash as no catch. The model is right to refuse a device that it was not fitted on, so the fault was changed, not the model: the pull-downs now take the pull-up's length, 0.45 um, which the model covers. The read margin at ff, 1.08 V and 85 C then falls to 55.1 mV mean and 10.3 mV at mean minus four sigma, and the row `model_read_snm_m4s` fails.

## The pattern benches' time is in the co-simulation's events

After the CI run of 640caab the 200 ps steps of `pattern_corner` were taken to have doubled its time. They did not. At tt, with `rusage all` after the transient, the run took 509.8 CPU-s with 200 ps steps and 508.7 CPU-s with 400 ps (3395 and 3176 accepted time points, 15880 and 15456 iterations), and read 96 of 96 both times. The halving seen earlier came from making the sequencer clock digital. Each run spends about 85% of its time loading the devices, and about 990 of its 4400 time points are rejected, mostly steps that overran an Icarus event and were taken again. `trtol=20` and `itl4=40` changed neither count, and `abstol=1e-10 vntol=1e-5` saved 2%. The pattern benches keep their settings, so CI's user time stays near 240 CPU-minutes, above the 180 CPU-minute aim.

## The attempt-3 search stood still

The first searches of `model/optimise.py` returned attempt 2's cell at once, with or without the baseline match, and the solver reported success. The leakage function rounded every size to 0.1 nm before the model saw it, so the solver's own small steps changed nothing and it found a zero gradient. The leakage is now evaluated at the unrounded sizes, and only the candidate that is simulated is rounded, to the 0.01 um drawing grid. The searches recorded in `doc/attempts/leakage_3.md` are the runs after this fix.

## A long NMOS in the hold latch leaked 19 nA

The first `juram_pgate` made its vddp sense inverter trip late with a 0.15/0.5 um NMOS. In retention its gate sits near 0 V, and at ff, 1.32 V and 85 C that one device drew 18.6 nA, three quarters of the header's share and more than all the gated blocks together (`retention`, split copy, device currents read with `@...[ids]`). A long NMOS leaks more in this kit, as the cell sizing found. The inverter now stacks two 0.15/0.13 um NMOS, which trip late as well and leak far less: the header's share fell from 25.0 to 5.1 nA.

## The sense isolation leaked from the precharged bitlines

In retention the bitlines stay at the supply and the sense nodes sit near 0 V, so each isolation PMOS has the whole supply across it while its gate is held high. At 0.3/0.13 um the 32 of them would have drawn about 40 nA at ff, 1.32 V and 85 C, and at 0.2/0.2 um they drew 12.6 nA (a column held alone in its retention state, 0.79 nA a column). They are now 0.3/0.5 um, which the plan's switch table rates at 0.32 nA per um: 3 nA for all 32. Their on resistance at ss is about that of the 0.2/0.2 um device, and `sense` at ss reads an offset sigma of 5.52 mV and a smallest split of 1018.9 mV with them.

## Clamps on thin oxide drew gate current

The first word-line, output and precharge clamps were 0.3/0.13 um `sg13_lv` NMOS. Held on through retention with the supply on their gates, each drew about 0.1 nA of gate current (a column's output clamp alone, ff, 1.32 V, 85 C), 3.3 nA for the 33 clamps, fed from the hold latch. They are now `sg13_hv` NMOS, whose thick oxide carries no gate current; the architecture allows thick oxide for clamps.

## The retention operating point would not converge

The `retention` bench takes the retention state from an operating point, because the source line `vssa` settles on leakage alone over microseconds at ff and over milliseconds at ss and -40 C. A transient from the awake state to 20 ms was stopped after 18 CPU-minutes at ss. The operating point failed in three ways, each fixed in turn:
- Without node sets on the hold latch and the rails, Newton wandered off at ff, and the gmin stepping that followed lost the cells' states (every cell flipped, or left between its states).
- The gated rail floated at tens of millivolts, and every gated node with it. A discharge device (`sg13_hv_nmos` 1/0.45 um on slp) now holds vddp at 0 V through retention, so the rail is definite, no gated node can drift up, and every wake-up starts from the same charge.
- At -40 C the off periphery and the cells' low nodes carry femtoamps: the kit's models add no conductance of their own across an off device, and Newton did not converge at -40 C and 1.32 V at any corner. The deck now takes two steps of a temperature sweep, from a warm start to the corner's temperature. A start where gmin stepping had to take over came out with flipped cells (fs, 1.32 V, from 86 C and from 50 C), so the deck tries 86, 50 and 0 C in turn and keeps the first that holds every cell; fs at -40 C and 1.32 V holds from 0 C.
A shunt resistor on every node (`rshunt`) made the operating point converge at 1e12 ohm but drained the cells' low nodes and moved vssa from 484 to 221 mV at ss, so it was not used.

## d_cosim starts every output at 0

In the first `wake` run the operating point found the macro awake (vssa 3.5 mV, vddp 1.2 V) although the sequencer's reset holds slp high: `d_cosim` sets every output to 0 when it starts, before the co-simulated reset has run, so the operating point saw slp low. The pattern now sends slp inverted and the harness passes that bit without inverting it, so the operating point of every co-simulated bench finds the macro asleep, as the sequencer powers up.

## A control-section if did not substitute a loop variable

`if v(q{$bit}) gt ...` in the `retention` deck read the vector `q{0}`, with the braces kept. The value is now taken with `let` first and compared after, as the `sleep` deck already did.

## The first wake-up was too slow for the first read

With a 10/0.4 um trickle header and 2 pF on the gated rail, vddp reached only 0.5 V 10 ns after slp fell at tt, and hold fell near 25 ns, but the sequencer raises ready 10 ns after slp falls. The first read after the wake-up then found both sense nodes still low, set and reset the output latch together, and read all ones (`wake`, tt: 264 of 272 bits). The header now starts the trickle from a three-stage chain on slp_b, which trips about where slp falls but drives the trickle's gate itself, widens the trickle to 90/0.4 um (about 2.2 mA at ff and 0.7 mA at ss, in saturation) and cuts the rail's capacitor to 0.73 pF: a read's current outlasts the rail's time constant, so the header carries each peak anyway, and the droop in a read rose only from 56 to 64 mV at tt. The main header's gate is a copy of hold on its own NAND, so the 0.27 pF of thick gate no longer slows hold. vddp now reaches 90% 3.2 to 6.6 ns after slp falls, and hold falls 3.3 to 6.2 ns after it, before ready at every corner. The cost is 4.8 nA more of the header's share in retention at ff.

## Every cell started between its states at ss

Since the co-simulated benches now start asleep, their operating point at ss and -40 C fell back to gmin stepping, which left all 256 cells with both nodes at 0.888 V. When the source switch closed at the wake-up, the cells resolved together and `wake`, `access` and `pattern_corner` stopped with a timestep too small (16.9, 16.85 and 15.3 ns). The co-simulation harness now starts each cell's high node at the supply (`tb/held_state.inc`, typed out by `scripts/make_array.py`), where its pull-up holds it in retention anyway, and leaves the low node, the source line and the gated rail free. All three run through at ss: 272 bits, 5.496 ns and 96 bits.

## The isolation gate lagged se by up to 270 ps

The first isolation NAND (1 um PMOS, 0.6 um NMOS) drove 32 isolation gates about as heavy as the 16 footers on se, with a quarter of se's last stage. iso rose 133 to 269 ps after se (a copy of the control buffer with 16 sense amplifiers), so the bitlines kept feeding each latch after it fired. The NAND is now 3 um PMOS and two 2.5 um NMOS, and se's first stage 1.5/0.75 um to drive both last stages; iso rises 22 ps after se at ss and 7 ps at ff. The `sense` bench builds the same gate against its own se inverter (iso 24 ps behind se at ss) and reads an offset sigma of 6.04 mV and a smallest split of 1025.9 mV over 200 samples at ss.

## CI ran over its 180 CPU-minutes with the retention benches

The CI run of a clean clone of 0711569 passed, but took 202.6 CPU-minutes of user time (55.9 minutes of wall time, four runs at a time on 8 cores). The retention benches added 39 run-minutes (`wake` 21.4, `retention_hold` 8.6, `retention` 7.1, `wake_cycle` 2.2), and the pattern benches still took 97. The earlier search for the pattern benches' time had tried the step limit, `trtol`, `itl4`, `abstol` and `vntol`, but never `reltol`. At tt, run alone with `rusage all`, `pattern_corner` took 346.5 s with the default 1e-3, 229.9 s with 2e-3 and 190.6 s with 5e-3 (3522, 2929 and 2259 accepted time points), and read 96 of 96 each time, with the smallest split at 1169.86, 1169.95 and 1170.23 mV. With 2e-3 the ff, fs and ss runs and two ss mismatch samples read 96 of 96, with splits within 1.0 mV of the CI run and bitline residuals within 0.1 mV. `pattern_corner` and `pattern_full` now run at 2e-3. `wake` keeps the default, because its rush figure is a peak: with 2e-3 the ff read peak fell from 2.75 to 2.59 mA and the rush ratio rose from 0.79 to 0.85.

## The array bench's enable NAND has its NMOS body on the supply

`tb/array.sp` builds the enable of its bitline drivers from a NAND whose upper NMOS, `xnand_n1`, has its body on `vdd` instead of ground, which forward-biases its junctions whenever the NAND's inner node is low. It came to light while the 64-row bench was written from this one, and that bench ties the body to ground. With the body on ground in `tb/array.sp`, the ss run (`signoff sim signoff/juram_array.toml array --corner ss`) stopped with a timestep too small at 0.75 ns on `blb2`. There was no time left in this change to find why, so the bench keeps its body on `vdd`, passing at tt, ss and ff as before, and the fault stays on the pending list (`array-bench-body`).

## The 64-row bench's bulk write did not flip the other rows

In `tb/array64.sp` the 58 rows that hold the opposite data are written at once, with their word lines raised together. With the 16-row bench's line drivers (1.2 um PMOS, 0.8 um NMOS), 1856 of 2784 cell checks were wrong at ss in a design copy that saved every storage node. Each line must win against 58 pull-ups on one side and 58 access devices on the other, and the reads cannot show the failure, because an unwritten row holds the data being read. The drivers are now ten times wider (12 um and 8 um). The enable devices sit next to the line, so that a released line does not carry the driver's inner node, which had cut the smallest split at ss from 326 to 198 mV. With the final deck every one of the 2784 cells is right at tt, ss and ff. Started from balanced cells, the tt run also stopped with a timestep too small at 0.55 ns, so the deck now starts each cell's high node at the supply, in the inverse checkerboard.

## The 64-row decoder misses the 16-word decoder's 0.5 ns at ss

`juram_rowdec6` drives each low predecode line into eight row NANDs and about 12 fF of wire, and its low group is a NAND4 with `wl_en` on top. The word-line delay from `wl_en` is 0.512 ns at ss, 1.08 V and -40 C, against 0.463 ns for the 16-word decoder. The bench drives `wl_en` with the 16-word bench's 0.6/0.3 um inverter, whose edge slows to about 210 ps into eight NAND4 inputs. A faster rising edge (a narrower `wl_en` PMOS in the NAND4, a smaller low-line NMOS) reached 0.495 ns, but the word line then had not fallen below a tenth of the supply before the next address, so 63 lines were wrong at ss. The decoder keeps the sizes that read every address right.

The fault was in the bench. It drove `wl_en` and the address with the 16-word bench's bare inverter, while the macro drives `wl_en` through the 1.6/0.8 um last stage of its control buffer. `tb/rowdec6.sp` now drives each pin through a bench inverter and then through the macro's own buffer stage (`juram_ctrlbuf_stage` at the macro's sizes), so the `wl_en` edge is the one that the eight NAND4 inputs see in the macro. The delay is measured from `wl_en` at the decoder. With the same decoder, the slowest word line then comes 0.448 ns after `wl_en` at ss, and every line is right at every corner (`signoff run signoff/juram64.toml`, 2026-12-25).

## A crossed predecode line voided the decoder run instead of failing it

With the planted crossing of high lines 1 and 2, the lines of addresses 16 to 23 never rise, so the bench's delay measurement found nothing and signoff voided the run. The fault would then have counted as a crash, not a catch. `signoff/juram64.toml` marks the delay measurement `may_fail`, and the faulted run prints 32 wrong lines and no delay at every corner. An unfaulted run that prints no delay still fails, on the row `rowdec6_delay`.

## A held state of the wrong array stops ngspice

The first tall slice included `tb/juram_cosim.inc` as it is, whose held state names the 16-row array's nodes. A `.ic` with a `{vdd}` value on a node that does not exist stops this ngspice with ".ic syntax error" (with a plain number it is only a warning). The harness is now split. `tb/juram_harness.inc` holds what both macros share (clock, reset, bridges, the control and data drivers, the loads on `q` and the status lines). `tb/juram_cosim.inc` and `tb/juram64_cosim.inc` each add the sequencer's logic model with the address width of their macro, the address drivers, the held state of their own array and the macro instance. The three-word run at tt read 96 of 96 with a smallest split of 1169.95 mV after the split, as before it.

## One rail diode under 1024 cells

`juram64_macro` first reused `juram_railbias`, whose single 1/4 um thick-oxide diode sets `vssa` from the leakage of 256 cells. Under 1024 cells it carries four times the current, and the cell voltage at sf, 1.08 V falls below the 540 mV at which `retention_hold` judges the cell (538.8 mV at -40 C and 491.6 mV at 85 C, operating point of 1024 held cells, measured for the plan). `spice/juram_railbias64.sp` keeps the same source switch, since one row of 16 cells still reads at a time, and has four such diodes, each a device of its own. The tall `retention64` bench then gives 574.9 and 573.6 mV at sf, 1.08 V, -40 and 85 C, and 596.4 mV at ss, 1.08 V, -40 C (design runs of 2026-12-25), against 573.8 mV least for the 16-word macro.

## The retention bench spent its time looking up vectors

The first `retention64` run at ff took 22 CPU-minutes, of which the operating point was 10. The rest was the cell check: ngspice looks each vector up through the whole plot, and with every node of the extracted array saved, the 2048 lookups of one check took longer than the operating point. The deck now saves only the nodes and branches that its checks and figures read, which halved the run with the same figures. The 16-word `tb/retention.sp` had the same cost: its split run at ff, -40 C, 1.32 V took 65 s, of which 9.8 s was the operating point, and 19.7 s with the saves, every figure unchanged to the printed digit.

## The good-bit count wrapped at 1024

The pattern ran its good-bit count out on ten status lines, so the tall `wake64` run, which checks 65 words (1040 bits), ended with the count at 16 although Icarus reported 1040 of 1040 bits good. `good` in `tb/juram_pattern.sv` is now eleven bits wide, and the harness bridges the eleventh line, `good10`. The 16-word benches count at most 512 bits and read only the lower ten lines.

## The pattern benches' time again

With the tall array's bench and the 64-row decoder in CI, the ledger came to about 185 CPU-minutes. The three-word run at reltol 5e-3 took 2 min 47 s at ff against 3 min 29 s at 2e-3 (2251 against 2947 accepted points), and read 96 of 96 at ff, fs and ss with smallest splits of 1293.8, 1033.4 and 1045.7 mV, within 2.4 mV of the CI run at 2e-3 (design runs of 2026-12-25). `pattern_corner`, `pattern_full` and the tall `pattern64` now run at 5e-3. The 64-row decoder bench at ss took 1 min 55 s with reltol 1e-4 and 1 min 22 s with `trtol=20` as well, with the slowest word line 1.6 ps sooner (0.449 against 0.448 ns). On the bench's first driver, reltol 1e-3 or `trtol=50` moved that delay by 10 to 13 ps, so the bench keeps 1e-4 with `trtol=20`.

## A 64-cell sense sample stopped as se rose

In `tb/juram64_sense.sp`, ss sample 192 of 200 stopped at 24.91 ns with a timestep too small, as `se` rose in the read of 1. Newton failed to converge at one time point whatever the step, and `itl4`, `gmin` and `abstol` did not move it. `vntol=1e-5` passed it with the same step sequence, and moved the other 199 samples by at most 0.001 mV, so the deck sets it beside `method=gear`.

## The tall wake-up's operating point

The `wake64` run's operating point takes about 11 CPU-minutes at ss, 11 times that of the 16-word macro, where the transient costs 3.3 times as much (50 ns slices at ss, design runs of 2026-12-25). The node sets of the 1024 cells are needed: without the held state the operating point took about as long and left the cells metastable, which the deck's start check refused.

## The documents said q is clamped through retention

The Pins table, the README and the Retention and Wake-up sections said every `q` is clamped low through retention. At ss and sf the clamp loses to the output latch's own PMOS while `vddp` decays, so `q` keeps the last read (R37, pending `sense-latch-retention`). The statements came from `wake`, which starts with the latches at 0, and from `wake_cycle`, which reads nothing before it sleeps. The documents now say what the macro does; the latch is not repaired. They also name the load behind the read access, one `sg13g2_inv_1` and 5 fF on each `q`, as the harness has it.
