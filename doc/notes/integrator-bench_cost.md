# integrator: cost of the stab and settle benches

## Where the time went

The stab bench held four cases, each OTA in each phase, with full copies of both integrators, and ran an operating point and four `ac dec 20 1k 3g` sweeps. The AC points were cheap (2.7 s of a 46 s analysis). Each sweep solves its own operating point from scratch, and each of those five took 284 Newton iterations, all of them in dynamic gmin stepping, at about 29 ms an iteration on the 1,694 transistors. Reading the netlist took another 5 to 6 s, since every kit transistor expands into about 130 lines.

The settle bench ran 11 periods with Gear integration and a step limit of T/800, which set most of its 11,000 accepted points (2.8 iterations each, about 7 ms an iteration).

In a sign-off the stab bench runs 16 times and the planted fault int2_dummy_phase reruns it 16 times. The settle bench runs 8 times.

## Stab bench

- Both cases of an OTA are now one circuit. The switches and DAC gates of both phases are driven by four phase sources, altered between the sweeps, so the deck holds 847 transistors instead of 1,694. The circuits and loads of each case are unchanged.
- The cases are symmetric, so differential and common-mode signals do not mix. Each sweep carries one differential and one common-mode injection (voltage and current, then current and voltage), so a phase takes two sweeps instead of four and the separate `op` is gone. `keepopinfo` keeps each sweep's operating point for the common-mode checks, which now run in both phases.
- Nodesets on the bias, OTA and comparator tail nodes let the first Newton pass converge at every corner (112 to 572 iterations a run for the four operating points). No run falls back to gmin stepping. The comparator tails float in precharge and were the slowest nodes at 105 C. The first pass gets 200 iterations.
- The sweeps keep 20 points a decade from 1 kHz. At 10 a decade the common-mode margins moved by up to 0.9 degree against a 100-a-decade sweep, as their phase bends just above the crossing, and AC is only 1 s of the run.

| run | iterations | AC points | CPU a run | folder |
|---|---|---|---|---|
| before | 1,420 | 524 | 68.6 s | b_stab |
| two cases, two sweeps a phase, nodesets | 112 to 572 | 524 | 9.3 s | a_stab3 |

CPU a run is the whole `signoff sim` command's CPU (user and system, from `time`) over its 16 runs. Every margin at all 16 combinations of corner, mode and temperature agreed with the run before within 0.001 degree (folders b_stab and a_stab3, and a_stab2 before the tail nodesets). At typical, wide mode, -40 C:

| figure | before | after |
|---|---|---|
| ota1_pm_deg | 78.406 | 78.406 |
| ota2_pm_deg | 81.198 | 81.198 |
| ota1_cm_pm_deg | 78.776 | 78.776 |
| ota2_cm_pm_deg | 69.461 | 69.461 |

With the int2_dummy_phase patch applied to a copy of the project, stab_ota2 still fails, with 51.9 degrees at fast_hot, narrow mode, -40 C (folder fault_fh_m0). The patch touches only the integrator, so it needed no update.

## Settle bench

- Each event is now timed to the interpolated point where the output last enters its band, instead of the last sample outside it, so a longer step does not round the figure down.
- Integration is trapezoidal with a step limit of T/100. With Gear, the longer step damps the ringing of the settling tails and int2 settled early.
- reltol stays at 1e-4.

Each row below is the typical corner in the wide mode.

| variant | iterations | accepted points | CPU | int1_ns | int2_ns | folder |
|---|---|---|---|---|---|---|
| before: Gear, T/800 | 31,542 | 11,136 | 236 s | 24.164 | 18.960 | b_settle_typ |
| Gear, T/100, interpolated | 17,491 | 4,418 | 124 s | 24.039 | 18.268 | hand/s100 |
| trapezoidal, T/100, interpolated | 14,660 | 3,667 | 96 s | 24.169 | 18.890 | hand/s100trap, a_settle1 |
| trapezoidal, T/50, interpolated | 13,318 | 3,225 | 97 s | 24.139 | 18.666 | hand/s50trap |
| trapezoidal, T/25, interpolated | 12,727 | 3,026 | 90 s | 24.105 | 18.303 | hand/s25trap |

Gear at T/100 moved int2 by 0.69 ns, and trapezoidal integration at T/50 moved it by 0.29 ns and at T/25 by 0.66 ns, so T/100 is kept. Its largest difference over the nine events was 0.07 ns (int2_down). Trapezoidal integration at T/100 with reltol 1e-3 (hand/s100trap_r3) had not finished after six minutes, longer than the run at 1e-4, and was stopped. Below T/100 the points are set by the edges rather than the step limit, so a longer step saves little.

The settle figures at the other corners, before (folders b_settle_typ and b_settle_corners) and after (folder a_settle1), with each run's elapsed time from `rusage` on a shared machine:

| corner, mode | int1_ns before | int1_ns after | int2_ns before | int2_ns after | time before | time after |
|---|---|---|---|---|---|---|
| typ, wide | 24.164 | 24.169 | 18.960 | 18.890 | 238 s | 136 s |
| slow_cold, wide | 31.386 | 31.358 | 27.482 | 27.426 | 216 s | 133 s |
| typ, narrow | 66.262 | not run | 35.319 | not run | 239 s | |
| slow_cold, narrow | 60.904 | not run | 43.868 | not run | 280 s | |
| fast_hot, wide | 18.766 | not run | 15.929 | not run | 223 s | |

All eight corners and modes were then run with the change through `signoff sim` (folder v_settle_all), and none stopped:

| corner, mode | int1_ns before | int1_ns after | int2_ns before | int2_ns after | analysis time after |
|---|---|---|---|---|---|
| typ, wide | 24.164 | 24.169 | 18.960 | 18.890 | 121 s |
| slow_cold, wide | 31.386 | 31.358 | 27.482 | 27.426 | 107 s |
| slow_hot, wide | | 29.949 | | 26.811 | 119 s |
| fast_hot, wide | 18.766 | 18.734 | 15.929 | 15.770 | 117 s |
| typ, narrow | 66.262 | 66.788 | 35.319 | 34.950 | 125 s |
| slow_cold, narrow | 60.904 | 60.331 | 43.868 | 43.121 | 133 s |
| slow_hot, narrow | 86.23 | 87.151 | 51.8 | 51.451 | 128 s |
| fast_hot, narrow | | 61.168 | | 30.582 | 141 s |

The slow_hot figures before are the clean-clone sign-off's. In the wide mode every figure stayed within 0.16 ns. In the narrow mode the step limit of T/100 is 3.3 ns and the figures moved by up to 0.92 ns (int1 at slow_hot), against a limit of 140 ns that the worst meets by 53 ns; the earlier figure was itself taken at the last sample outside the band, up to 0.41 ns early.

## Result

| bench | runs in a sign-off | before | after |
|---|---|---|---|
| stab | 16 | 17.9 CPU-min | 2.5 CPU-min |
| int2_dummy_phase fault (stab) | 16 | 18.8 CPU-min | 2.5 CPU-min |
| settle | 8 | 30.6 CPU-min | 16.5 CPU-min (v_settle_all, four runs at a time) |

The three come to about 22 CPU-min against 67, short of the 12 that the block benches' share needs. The settle bench is the rest: its points now sit at the clock edges, about 330 a period, at four Newton iterations each.

The settling bench's nine events are now measured in one loop of the control section, and the stability bench's twelve common-mode checks in another. Both benches gave every figure unchanged to the last printed digit at all their corners (runs s27/settle_loop2 against v_settle_all, and s27/stab_loop). With the limit lowered to zero in a copy of one stab deck, all twelve checks printed, so the loop reads every node. An earlier loop (s27/settle_loop) gave no figure, because ngspice keeps the braces of a substituted vector name inside an `if`. The bench failed with "not measured" rather than reading zero, and the comparisons inside the loop now use a fixed name.
