# JURAM design notes

Each note records a design failure met while building JURAM, with its cause and the fix. Figures name the bench and corner that gave them.

## Cell leakage above 400 pA per bit (attempt 1)

The `cell_leakage` bench at ff, 1.32 V and 85 C shows that no sizing of a 6T cell on `sg13_lv` devices reaches 400 pA per bit. The NMOS devices have a strong reverse short-channel effect. A 0.2 um wide NMOS held off with its drain at the supply leaks 423 pA at 0.13 um, 1.7 nA at 0.2 um and 5.4 nA at 1 um, and the gate current of an on pull-down grows from 45 pA to 1.7 nA over the same range. A held cell always has two such NMOS devices off with the full supply across them: the access device on its 0 side and the pull-down on its 1 side. Their floor is about 850 pA at minimum length, before the pull-up is counted. Only the PMOS pull-up gains from length, from 1.6 nA at 0.13 um (0.3 um wide) to 160 pA at 0.45 um.

Attempt 1 therefore keeps both NMOS devices at 0.13 um and puts the length into the pull-up. The access device is 0.2 um wide, because the narrow-width effect makes it leak less than a 0.15 um one (423 pA against 525 pA) while it drives more. The pull-down at 0.28 um and the pull-up at 0.3/0.45 um were chosen from a sweep of 110 sizings for the least leakage that keeps the read margin at ff, 1.08 V and 85 C near 150 mV and the mean read margin at tt above the least that a thin baseline can have (about 208 mV, below). The cell draws 1.2 nA per bit (`standby`, ff). The row stays pending with this figure.

## Leakage ratio against the thin baseline above 0.5 (attempt 1)

The baseline keeps its access device and pull-up at 0.15/0.13 um. Its read margin at tt is at least about 208 mV whatever its pull-down width, because a narrower NMOS has a lower threshold, so a 0.15 um pull-down is no weaker than a 0.2 um one. The JURAM cell must reach that margin for the baseline to be matched at all, and its long pull-up costs read margin. The pull-down of 0.28 um that this needs leaks about as much as the pull-up saves. With the baseline's pull-down at 0.22 um (`baseline_match`, tt: gap -1.4 mV over 200 samples) the ratio is 0.70 (`baseline`, ff). The two NMOS devices that both cells share set a floor near 0.5 even for an ideal pull-up. The row stays pending.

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
