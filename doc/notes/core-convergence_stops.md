# core: runs that stopped or went wrong at the clock edges

## Symptom

In the clean-clone sign-off run of commit 1c10699 eight whole-circuit and quantizer runs stopped with "timestep too small" a few hundred picoseconds after a rising CLK edge. After the option changes of doc/notes/core-simulation_time.md, a batch at typical (`signoff sim signoff/inuflashmod.toml dc sine idd --corner typ`) stopped in nine of ten runs, and the tenth, the wide sine run, broke its post script with a code between levels.

## Causes

Each was found by rerunning the failing deck up to the stop with the nodes around it saved.

- **Latches at their midpoint.** Every SR latch of the two flashes holds either state until the first strobe writes it, and the operating point put all sixteen at the metastable midpoint (0.59 to 0.61 V). They resolved at random in the first cycle, and one run stopped at the first strobe.
- **Long steps through the strobe.** Every stop without a named node fell 1.7 to 2.4 ns after a rising CLK edge, where the strobe turns on sixteen StrongARM tails, x2 is kicked by 100 to 150 mV and the comparators regenerate. The breakpoints of the CLK edge lie 2 ns earlier, so ngspice had grown its step to 0.3 ns or more by then. Newton failed on that step, and every shorter retry failed too. ngspice's OSDI devices start each attempt from the last iterate (osdiload.c in ngspice's source), so a failed attempt leaves the next one a poor start. The same deck ran through that edge with trtol 1 or with a step of T/50, so whether a run stops depends on the step that happens to meet the strobe.
- **Breakpoints a rounding error apart.** A first marker source, a repeating PWL, set a breakpoint at each CLK edge that differed from the clock's own by a rounding error. The narrow sine run stopped exactly at a CLK edge with a step of 1.6e-20 s.
- **A latch frozen at its midpoint.** In the wide sine run at cycle 43 the kick pulled x2n from 68 mV above the lowest tap to 29 mV below it while comp_p decided. Its StrongARM outputs settled in a damped oscillation at 0.39 V and its SR latch at 0.609 V on both sides, where they stayed for the whole cycle. The logic read the bit as unknown and drove every DAC line to mid-rail for a cycle. A real latch leaves such a point within picoseconds, but ngspice's implicit integration with steps far longer than the regeneration time constant damps the growing mode, so the midpoint looks stable. With chgtol at 0.3 pC the truncation-error control does not see the few femtocoulombs of a latch node, and nothing keeps the step short.

## Fixes

- The harness sets the flash outputs low at the operating point (`.ic`), a state that the first strobe overwrites.
- Pulse sources on nodes of their own put breakpoints every 0.5 ns from 1 to 8.5 ns after each rising CLK edge, where the strobe and the regeneration fall at every corner, and from 0.5 to 4 ns after each falling edge, where phase 2 opens and the DAC code moves. The strobe is never taken in one long step. Their corners are clear of the clock's own by at least 0.5 ns. They were 0.25 ns apart at first, which cost 14% more iterations for no change of x1 or x2 beyond 0.002 mV (doc/notes/core-simulation_time.md). A slow_cold DC run that stopped 1.46 ns after a falling edge led to the second window.
- Reset is released in phase 1 (doc/notes/core-simulation_time.md).

With these, the wide DC runs at typical that had stopped at 430 ns and 1.65 us ran all 132 cycles. The frozen latch is not fixed yet: it needs the truncation control to see the latch nodes, or comparators whose input is not kicked across the threshold while they decide (doc/notes/flash8-input_kick.md).

## Stops in the clean-clone sign-off of commit 894fafd

With the breakpoints 0.5 ns apart, 28 of the 30 whole-circuit runs ran through, and the quantizer bench, ran all 24 points. The quantizer bench had no breakpoints before, and one of its narrow runs at typical stopped 3 ns after a rising edge with Newton failing in clkgen's OR gate. It now includes the harness's breakpoint sources (benches/strobe_window.spice), and all six typical points ran through. Two narrow-mode runs at typical stopped:

- **sine, narrow.** The run stopped 3.59 ns after the rising edge of cycle 104 with a step of 1.6e-20 s, "cause unrecorded". A rerun of the same deck with the flash nodes saved stopped at the same time. The strobe had risen at 2.5 to 2.9 ns and kicked x2n from 0.746 V to 0.633 V, 8 mV above the 0.625 V tap, while the comparator at that tap regenerated and x2n recovered upward through its threshold. The last steps were 30 and 60 ps after the breakpoint at 3.5 ns. This is the kicked, near-metastable decision of the frozen latch above, met this time by a failed Newton step instead of a frozen midpoint.
- **idd, narrow.** The run with the logic as transistors stopped 4.2 ns after the rising edge of cycle 7, at node vrefp, with the same step.

Both rows are listed in signoff/pending. The cure at the cause is a smaller kick on the shared flash input (doc/notes/flash8-input_kick.md).

The same two decks with the earlier breakpoints, every 0.25 ns from 1 to 4.75 ns after the rising edge and every 0.5 ns on to 8.5 ns, both ran through (runs stop/sine_typ_mode_0 and stop/idd_typ_mode_0): the narrow sine run gave 0.0937 %FS and the narrow supply run 181.9 uA. Going back to that spacing costs the 14% that the wider spacing saved, and every other run has to be shown to run through with it in a whole sign-off before the two rows leave the list.

The breakpoints are back at 0.25 ns from 1 to 4.75 ns after each rising edge. With them and with flash8's extracted core in the whole circuit, both narrow runs at typical ran all their cycles through `signoff sim`: the sine run gave 0.0982 %FS at 10.5 s a cycle and the supply run 183.9 uA at 38.9 s a cycle (runs s26/sine_n and s26/idd_n). The two rows left the pending list. The models configuration went back to the schematic quantizer for its CPU (the layout item of signoff/pending), where the same two decks had run through at this spacing before (runs stop/sine_typ_mode_0 and stop/idd_typ_mode_0).

## Stops in the clean-clone sign-off of commit 14058a9

With the breakpoints every 0.25 ns, all five sine runs, all fifteen dc runs, the eight startup runs and the narrow supply run ran through. The wide supply run at typical, with the logic as transistors, stopped 0.35 ns after the rising CLK edge of cycle 14 ("trouble with node vrefp", step 4e-21 s), where the synthesised logic's clock buffers and registers switch and no breakpoint was set. That edge is now covered by breakpoints every 0.125 ns for its first nanosecond in benches/idd.sp, and both supply runs at typical were run again through `signoff sim` (run s27/idd). Both ran all 24 cycles: 670.1 uA in the wide mode and 183.0 uA in the narrow mode, against 181.9 uA for the narrow run of the sign-off, whose time points the new breakpoints moved. A whole sign-off has yet to show that no other run stops with them.
