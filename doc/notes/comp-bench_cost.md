# comp and flash8: cost of the offset searches

Both benches find each comparator's threshold from rest. A trial sets the input, solves the operating point, strobes once and reads Q 8 ns later, and a bisection halves the bracket with each decision. The comp bench searches its eight comparators side by side. The flash8 bench searches the eight comparators of the extracted core in turn, since they share VIN. Decision time is then taken at the threshold -5, +5 and -5 mV, with the strobe at the mode's period.

In the last whole sign-off the comp bench cost 52.7 CPU-min (248 runs, 240 of them mismatch samples that search only) and the flash8 bench 48.8 CPU-min (8 runs). Before this change a comp trial cost about 730 Newton iterations and a flash8 trial about 650, a fifth to a quarter of them in the operating point, at about four iterations for each time point. A flash8 iteration costs about 3.3 ms against 1.4 ms in the comp bench, since the extracted core has 292 MOS devices and about a thousand capacitors.

## Changes

- The bisection starts from the middle of the range and never tries its edges. A threshold is accepted only where some trial gave Q = 0 and some gave Q = 1, and the final bracket must be no wider than the resolution, so a comparator that never flips still fails. The comp bench needs 6 trials for its 0.94 mV bracket instead of 8. A threshold within one step of the range's edge now fails as well.
- The comp trials ran at reltol 1e-3 at first, and are back at 1e-4 (below).
- The comp bench takes the tap voltages and mid-rail from the first trial's operating point instead of a separate `op`.
- flash8 searches each comparator first in a window of ±20 mV around the threshold of the comparator below it, which takes 7 trials for its 0.31 mV bracket instead of 11. Where the window holds no threshold, the search goes on from the window's edge to the edge of the ±80 mV range. Neighbouring thresholds differ by at most 10.9 mV at typ and fast_hot, so none of our runs needed the second stage.
- The timing runs take a maximum step of 10 ns instead of 2 ns. The strobe and input edges are breakpoints. The flash8 timing run ends 8 ns after its third strobe, since it measures no supply current.

## Cost

Each deck below was taken from a `signoff sim` run and run again by hand with `rusage all` at its end, typical corner, wide mode. The comp CPU is the mean of two runs one after the other on the machine shared with two other workers (folder runs/comp/acct2). The two flash8 decks ran once each, side by side.

| run | iterations | accepted points | rejected points | CPU (s) |
|---|---|---|---|---|
| comp nominal, before (before_typ_m1) | 8,825 | 1,645 | 497 | 16.3 |
| comp nominal, after (after_comp_typ_m1_s5) | 6,405 | 984 | 249 | 13.3 |
| comp sample 1, before (before_comp_typ_m1_s5) | 5,980 | 935 | 292 | 10.2 |
| comp sample 1, after (after_comp_typ_m1_s5) | 3,130 | 319 | 46 | 5.1 |
| flash8, before (before_f8_typ_m1) | 85,929 | 14,849 | 4,183 | 362.9 |
| flash8, after (after_f8_typ_m1) | 58,273 | 10,003 | 2,869 | 224.6 |

The comp sample with its six trials at reltol 1e-4 took 4,418 iterations, so reltol 1e-3 saves 29% there. The timing run of the nominal comp run stays at about 3,200 iterations. At reltol 1e-3 it took half as many, but the decision times moved by up to 0.2 ns.

A sign-off runs the comp bench 240 times as a mismatch sample and 8 times with its timing run. Scaled by the CPU above, its 52.7 CPU-min become about 27, and flash8's 48.8 CPU-min become about 30. Together that is about 57 CPU-min against 101.5 before, far from the 20 wanted. The rest of the cost is in the trials themselves. Each needs its operating point and 50 to 60 time points through the strobe edge and the regeneration of eight comparators, at four to seven iterations a point.

## Figures

Before and after ran through `signoff sim` at typ and fast_hot in both modes, with five mismatch samples at typ in the wide mode. The comp runs are before_typ_m1, before_comp_typ_m1_s5, before_comp_typ_m0, before_comp_fast_hot_m0 and before_comp_fast_hot_m1, against after_comp_typ_m1_s5, after_comp_typ_m0, after_comp_fast_hot_m0 and after_comp_fast_hot_m1. The flash8 runs are before_f8_* and after_f8_* at typ and fast_hot (fh) in modes 0 and 1.

| bench | thresholds compared | moved | largest offset change | largest decision-time change |
|---|---|---|---|---|
| comp | 72 (9 runs) | 6 | 0.94 mV, one step | 36 ps |
| flash8 | 32 (4 runs) | 16 | 0.16 mV, half a step | 7.2 ps |

In the comp bench reltol 1e-3 turned over decisions close to the threshold, so six thresholds moved by one step (0.94 mV). Where a threshold stayed, its decision time moved by less than 1 ps. Where it moved, the decision time moved by up to 36 ps, since the ±5 mV strobes then sit 0.94 mV elsewhere. The supply current of the sixteen comparators moved by less than 0.04%. A run at slow_cold with 30 mismatch samples (after_comp_sc_m1_s30) completed every sample.

The flash8 windows put the final brackets on another grid than the old search, so a threshold can move by up to half a step (0.16 mV), and its decision time with it. The slowest comparator (flash8.tdec_ns) moved by at most 5 ps.

| tap (V) | 0.425 | 0.475 | 0.525 | 0.575 | 0.625 | 0.675 | 0.725 | 0.775 |
|---|---|---|---|---|---|---|---|---|
| comp offset, typ wide, before (mV) | 1.41 | 0.47 | -2.34 | -5.16 | -6.09 | -6.09 | -7.03 | -2.34 |
| comp offset, typ wide, after (mV) | 0.47 | 0.47 | -2.34 | -5.16 | -6.09 | -6.09 | -7.03 | -2.34 |
| flash8 offset, typ wide, before (mV) | 3.97 | 5.16 | 1.66 | 1.91 | 4.97 | 8.97 | 13.59 | 24.47 |
| flash8 offset, typ wide, after (mV) | 3.97 | 5.31 | 1.66 | 1.75 | 4.97 | 9.13 | 13.59 | 24.31 |

## Variants that did not pay

Unless named otherwise, these were hand runs of the comp deck at typ in the wide mode, with the old eight trials, in runs/comp/x.

- **All steps in one transient (successive approximation).** The search ran in one `tran` with a strobe every cycle. It stopped at the end of each cycle (`stop when time = ...`), set the next inputs from the decisions with `alter`, and resumed. The falling strobe edge resets all eight StrongARMs and costs about 60 accepted points at reltol 1e-4 (sar1), so a cycle cost as much as a trial from rest with its operating point. The thresholds also depend on how long the comparator rested since its last strobe. With 13 ns cycles they moved by up to 7.5 mV (sar_13_tr), with 50 ns cycles by one step on six comparators (sar_50_tr4), and only after about 1 us of rest by one step on one comparator (sar_1000_tr50). That run cost 358 iterations a cycle against 363 a trial from rest at the same tolerances (t_e2_r8). The memory was traced afterwards in hand runs of comp_n alone at 0.525 V, typical (runs s27/mem): the StrongARM's tail node, which its reset does not precharge, sits at 0.573 V at the operating point where every trial starts, and after a strobe recovers from 0 V only to 0.419, 0.457, 0.506 and 0.537 V in 13, 50, 300 and 1,000 ns.
- **Trapezoidal integration** at reltol 1e-3 cost 20% fewer iterations than gear at the same reltol (s_trap_rel3 against s_rel3), with the decisions of reltol 1e-4. Through `signoff sim` it stopped one mismatch sample at typ with "timestep too small" 1.2 ns after the strobe. That run's folder was not kept.
- **Reltol 1e-3 on flash8.** On the extracted core four trials of the comparator at 0.725 V stopped with "timestep too small" at the strobe edge and left Q at its metastable operating point (runs/comp/try2, and runs/comp/f6 for that comparator alone). The flash8 trials therefore keep reltol 1e-4.
- **Reltol 2e-3 and 5e-3** with trapezoidal integration moved one threshold by a step (u_rel2), and two by about 8 mV and four more by a step (u_rel5).
- **An earlier strobe** (0.5 ns instead of 1 ns) saved 14% of the iterations of the trapezoidal search (t_e2_r8 against s_trap_rel3), but only 6% of a comp sample at reltol 1e-3 (runs/comp/s1 against after_comp_typ_m1_s5). A flash8 run with it stopped at its strobe edge (runs/comp/try1), which reltol 1e-3 in the trials turned out to cause. For the small gain the strobe stays at 1 ns.
- **Shorter trials.** Reading Q 3.5 ns after the strobe saved a quarter of the transient iterations (t_tr3_s04), but at slow_cold a comparator near its threshold may not have decided by then. The trials still read Q after 8 ns.
- **Source stepping for the operating point** (`gminsteps=0`) took 88 iterations instead of 136, but it leaves the SR latches decided at random, where gmin stepping leaves them metastable as before. It was not taken.
- Node sets from a first operating point, a smaller first step, a larger step limit in the trials, itl4, and abstol with vntol changed the count by less than 3% or raised it.

A smaller first bracket in the comp bench was not tried. Its mismatch samples reach -11 mV at slow_cold (after_comp_sc_m1_s30), so a window of ±15 mV would often need its second stage, which the eight comparators searched side by side would all wait for.

## Reltol 1e-3 in the clean-clone sign-off

In the clean-clone sign-off of commit 14058a9 one mismatch sample of the comp bench at reltol 1e-3 (slow_hot, narrow mode, sample 30) stopped with "timestep too small" 0.5 ns after its strobe edge, at a node of the strobe buffer, and left the comparator at 0.425 V undecided. Its rows had no figure, and the models configuration ended SIGNOFF FAIL. The trials are back at reltol 1e-4, which leaves the bench at about 4,400 iterations a sample. The whole comp bench at every corner with 30 samples was run again at 1e-4 through `signoff sim` (run s27/comp, five runs at a time beside two supply runs): all 248 runs gave their figures, the same as in the clean-clone sign-off of de6c79d to the last digit printed (comp_offset_low 3.695 mV at fast_hot, comp_offset_t1 2.307 mV), and the runs took 45.9 minutes of elapsed time together, against 52.7 in that sign-off.
