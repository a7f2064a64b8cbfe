Design review
=============

The plan was reviewed before design work by working concrete cases through it
by hand and in a small numpy loop, and again after the first transistor-level
cut (R12 to R23). Each fault below has its failing case, its severity, the fix
taken and the test or run that covers it. The status column says whether that
test exists in the project now or waits for a later part. S entries were found
while building and simulating.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - status
   * - R1
     - slow_cold, input near VCM: a PMOS comparator at 0.575 V had 45 to 65 mV
       of overdrive and a 20 to 30 ns decision, and the rows only test the end
       taps
     - serious
     - PMOS input at 0.425 and 0.475 V, NMOS from 0.525 V up, so the weakest
       comparator keeps about 155 mV of overdrive
     - comp bench prints offset and decision time at every tap, and project
       rows hold T1 (0.475 V) and T2 (0.525 V) to the limits of row (3)
     - covered
   * - R2
     - OTA2's feedback factor rises from 0.30 (phase 2) to 0.77 (phase 1), so a
       loop with 60 degrees in phase 2 has 18 to 39 degrees while the
       comparators kick x2
     - serious
     - compensate OTA2 for the holding phase, or switch a dummy capacitor equal
       to Cs2 onto its summing node in phase 1
     - stab bench, worse of both phases for every OTA
     - covered
   * - R3
     - 200 fF DAC units pass 72 dB in 98.8% of mismatch draws, about one chance
       in 28 that one of three samples fails
     - serious
     - 300 fF units in int1 (0.050% per differential unit), OTA1 budget raised
       to 400 uA; model tone near a seventh of the band
     - model rows with three mismatch samples at every corner
     - waits for the model
   * - R4
     - the CPU budget was low by about two, and 256 narrow sine cycles passed
       sign-off's 30-minute bench limit
     - serious
     - one sine period in 128 cycles after 32, one DAC gate per bit shared by
       both arrays, idd held to 48 cycles, ``minutes`` on long benches, CI held
       to 240 CPU-min
     - a timed 16-cycle run in each mode, recorded in doc/notes with the CI
       wall time in the README
     - measured; a cycle costs 7 to 15 s, not 4 s, and CI needs about
       450 CPU-min, so the budget stays open
   * - R5
     - fast_hot: a latch moves about 0.3 ns after the strobe, about when the
       logic's clock arrives, and one 6 ns input delay also served as the hold
       arrival
     - minor
     - the registers clock on CLK, which leads the strobe by at least 1 ns
       through clkgen, and the flow takes 0.1 ns as minimum input delay
     - clkgen bench (``p1_delay_ns``), comp bench fastest decision, flow_hold
     - covered
   * - R6
     - an XOR LFSR cleared by reset stays at zero, so the requantizer runs
       without dither and the common-mode loss rises by 0.2 to 0.9 dB
     - minor
     - reset loads a non-zero seed (0xACE1)
     - logic bench checks that the LFSR never holds zero and that the dither
       bit toggles within 16 cycles of each reset release
     - covered
   * - R7
     - one cycle of misalignment in the sine row costs far more than an aligned
       record, and the latency is more than the two cycles of STF
     - minor
     - align by the whole latency: STF, the DOUT register and the half cycle to
       the sampling edge (three cycles from input sample to DOUT read in
       mid-cycle)
     - tests of the sine post script with a one-cycle slip either way, which
       must fail
     - covered
   * - R8
     - the settling benches stepped less than the loop does: Cs2 lands on x1
       with the opposite code's charge (0.25 V) and a 100 mV common mode grows
       the steps to 0.18 V on x1 and 0.54 V on x2
     - minor
     - phase-1 case with Cs2 precharged to the opposite code and x1 at 0.25 V,
       both signs; the model characterises slewing up to 0.55 V and counts
       flash overloads
     - settle bench cases; the model's overload count
     - settle covered, model waits
   * - R9
     - in the AC stability decks the summing and CMFB nodes see only
       capacitors and open switches, so an output can sit at a rail
     - minor
     - DC paths open at AC, in the bench only, and a check that the operating
       point's common modes are within 20 mV of VCM
     - stab bench fails its run when that check fails
     - covered
   * - R10
     - a trim search can print the edge of its range for a comparator that
       never flips, and one such sample hides in the sigma
     - minor
     - the search brackets its threshold first and exits non-zero when it
       cannot
     - test case of a comparator that never flips
     - covered
   * - R11
     - a 100 mV common mode costs 0.3 dB at -6 dBFS but up to 2.5 dB at
       -3 dBFS, and row (7) names no amplitude
     - minor
     - row (7) is taken at the reference paper's -6 dBFS tone; the datasheet
       plots the loss against amplitude
     - model rows and the datasheet curve of the loss against amplitude, under
       0.9 dB from -20 to -1 dBFS with the tone near a seventh of the band, at
       typical in both modes
     - covered
   * - S1
     - requantizer and DAC code: with an odd difference and acc = 0, the rising
       CLK edge that ends phase 2 also moves acc, so the combinational DAC code
       could drop a step before clkgen had opened phase 2, leaving an unshaped
       charge error of about 10% of a step (roughly 55 dB SNDR)
     - serious
     - the DAC thermometer is registered on the falling CLK edge, just before
       phase 2, and held until the next falling edge; acc and the LFSR stay on
       the rising edge, and DOUT loads from the held code
     - the sine and DC rows on transistors with the logic in the loop; the
       logic bench fails any move of the DAC thermometer off a falling edge,
       and its planted fault (the register on the rising edge) must fail it
     - covered
   * - R12
     - the noise bench estimated 102 uVrms in band at typical (wide) and 356 to 637 uVrms at the hot corners, against the 35 uVrms that 72 dB needs with 300 fF DAC mismatch
     - serious
     - the bench's referral rules corrected (R17), then OTA1's input pair widened to 60u and its loads to 40u/1u
     - noise bench at every corner in both modes, its terms printed by scripts/noise_post.py
     - fixed: worst 22.9 uVrms (slow_hot, wide)
   * - R13
     - every whole-circuit run started with both OTAs latched near VSSA, because reset shorted each feedback capacitor and the OTA then has a second stable state
     - serious
     - reset also ties each summing node to VCM and holds the CMFB node at its reference VR, one gate pair driving every reset switch
     - startup row (supplies ramped from zero, every corner, both modes)
     - fixed
   * - R14
     - a whole-circuit cycle cost 7 to 15 s of CPU with six to eight Newton iterations a time point, and CI took 450 CPU-min
     - serious
     - ngspice's default truncation tolerance restored where XSPICE had cut it, a step limit of T/25, and breakpoints through the strobe window; the drawn quantizer enters the whole circuit with each transistor's fingers as one device, at the schematic's cost (doc/notes/flash8-merged_extraction.md); the edges of every block set the remaining iterations
     - .ci/run prints its CPU minutes and scripts.sim_cost the cost a cycle; doc/notes/core-simulation_time.md
     - open, listed as ci_budget
   * - R15
     - eight sign-off runs stopped with "timestep too small" just after a clock edge
     - serious
     - latch states set at the operating point, breakpoints every 0.25 ns through the strobe's first 4 ns and every 0.5 ns on and after the falling edge, breakpoints through the rising clock edge where the logic runs as transistors, reset released in phase 1 (doc/notes/core-convergence_stops.md)
     - the whole sign-off with a figure for every row
     - open: in the clean-clone sign-off of 14058a9 every sine, dc and startup run ran through, and the wide supply run stopped at a rising clock edge; its mend is checked by a supply run at typical, not yet by a whole sign-off
   * - R16
     - every whole-circuit run warned that the rsil straps at the OTA outputs exceed the kit's current density
     - minor
     - straps widened to 10u; the warning remains only in the unconverged steps of the operating point's gmin stepping, at 0.15 mA real strap current
     - no such warning in the whole-circuit logs
     - open, listed
   * - R17
     - the sampled OTA noise was referred with Cf1/Cs1 instead of beta, and below the band edge the bench counted leakage integrated on Cf
     - serious
     - referral by the sampled-loop rules: beta for the sampled term, factor 1 for the OTA's own noise below the band edge, i/(fs Cs1) for currents
     - tests of scripts/noise_post.py with known white, 1/f, kT/C and current sources
     - fixed
   * - R18
     - six times the gate area would not bring the flicker term to budget
     - serious
     - the OTA's own flicker is 302 nV/rtHz at 1 kHz with an exact 1/f slope (29 uVrms at typical); 82% of the old 84 uVrms was switch leakage, so three times the pair area and four times the load area were enough
     - noise bench's ota_flicker term at every corner
     - fixed: 17.2 uVrms at slow_hot
   * - R19
     - a PMOS input pair has no headroom at slow_cold
     - serious
     - OTA1 keeps its NMOS pair
     - settle and stab rows at slow_cold, and the crossed corners
     - held
   * - R20
     - 240 CPU-min does not fit CI's 120 minutes on two cores
     - serious
     - the whole run is held to 180 CPU-min
     - .ci/run's CPU minutes
     - open, listed as ci_budget
   * - R21
     - the noise budget was set at 27 C
     - minor
     - budget lines set at 105 C; the worst corner is slow_hot
     - noise bench at slow_hot and fast_hot
     - fixed
   * - R22
     - the flow's input delay was shorter than the latches' arrival
     - minor
     - maximum input delay of clkgen's slow-corner strobe delay plus 5.5 ns, minimum 0.1 ns
     - flow_setup and flow_hold
     - covered
   * - R23
     - the startup row looks at the common mode only, so an OTA left open-loop passes
     - minor
     - a project row on the differential x1 and x2 at the last phase 2 under reset, and one gate for both reset switches of each side
     - startup_reset_diff at every corner, both modes
     - fixed
   * - S2
     - the operating point left all sixteen SR latches of the flashes at their metastable midpoint, and they resolved at random in the first cycle
     - minor
     - the whole-circuit harness sets the flash outputs low at the operating point
     - every whole-circuit run; doc/notes/core-convergence_stops.md
     - fixed in the benches
   * - S3
     - the strobe kicks the flash input that all eight comparators share by 80 to 150 mV, so the extracted thresholds sit 2 to 70 mV above their taps and a comparator can decide while its input crosses the tap
     - serious
     - longer comparator tails that draw less current at the strobe (doc/notes/comp-fast_hot_offset.md) brought the extracted thresholds to 0.1 to 24.5 mV above their taps over the corners, from 2 to 70 mV; neutralisation or a lower int2 output impedance in phase 1 remain for the rest
     - flash8 bench offsets, cm_step and the whole-circuit rows
     - open, listed as strobe_kick
   * - S4
     - after a supply ramp the CMFB node needed about twenty cycles to settle, so the narrow mode left reset with its common mode 58 to 84 mV off VCM
     - serious
     - reset holds the CMFB node at VR
     - startup row, narrow mode
     - fixed
   * - S5
     - a comparator's threshold depends on how long it rested since its last strobe, by up to 7.5 mV with a strobe every 13 ns and by one 0.94 mV search step with one every 50 ns, while the comparator bench measures each threshold from rest and the quantizer strobes every 81.4 or 325.5 ns
     - minor
     - not fixed yet; the memory is on the StrongARM's tail node, which its reset does not precharge, 0.573 V at the operating point where the searches start against 0.42 to 0.54 V after 13 ns to 1 us of rest
     - a search with periodic strobes at the quantizer's period against the search from rest (doc/notes/comp-bench_cost.md)
     - open, listed as comp_memory
   * - R24
     - OTA2's holding phase was checked with STB low, so the decided comparators' 0.9 pF on each x2 side was missing from its load, and a quick run with STB high gave no usable phase-1 margin
     - serious
     - a phase-1 case with STB high and the latches decided, the worse of both states reported, and OTA2 compensated for that load if it misses
     - stab_ota2 and stab_ota2_cm with that case, which binds the differential
       margin everywhere: 60.82 degrees at fast_hot, narrow, -40 C, so OTA2's
       compensation is unchanged (doc/notes/integrator-int2_decided_load.md)
     - covered
   * - R25
     - the model would take its thresholds from the comparator bench, whose isolated 200 ohm inputs see the least kick, so the top taps would read 20 to 27 mV low and the common-mode loss near full scale would be understated
     - serious
     - the model's 16 thresholds are searched in one transient of the extracted quantizer, strobed at the mode's own period so that every decision follows one a period earlier, with each flash input driven through int2's phase-1 output impedance, measured per side and fitted as (R1 + jwL) || R2 || C; each mismatch sample's deviations are in the same run. The model bench searches the narrow mode's and takes them for both modes (doc/notes/model-cost.md)
     - the model rows and the DC bench's agreement rows, which use these thresholds
     - covered; the comparison of the model with the extracted quantizer on the cm_step cases is not built yet (signoff/pending, model_cm_step)
   * - R26
     - at the DC inputs of row (1) the loop sits at a fixed point, so any model that reaches it agrees on the mean code, even with a1 off by 10%
     - serious
     - the agreement model is nominal and noiseless and starts from the transistors' reset state (the x1 and x2 that reset leaves, read from the transistor run); project rows compare x1 and x2 in the first two cycles after release
     - agree_first_x1_* and agree_first_x2_*, with the tests in tests/test_loop_model.py that a 2% error of a1 or a2 moves them by 4 mV
     - covered for the DC rows; the sine runs' comparison with the model is not in CI for its cost (signoff/pending, sine_model)
   * - R27
     - the model, its fault and the agreement characterisations would not fit in CI's time at the measured costs
     - serious
     - every addition costed before it joined CI (doc/notes/model-cost.md); the integrators are characterised from one operating point, two AC sweeps and one transient a mode, the model bench searches the thresholds once for both modes, the model-moving fault reruns a model run with the DAC as drawn and the other blocks ideal, a few seconds, and the drawn core's configuration runs beside the whole design's
     - the wall time and CPU minutes that .ci/run prints
     - see doc/notes/model-cost.md
   * - R28
     - int2's output common mode rises to about 0.69 V at the phase-2 edge and settles back to within 5 mV of VCM by the strobe
     - minor
     - none; the model's flash inputs sit at VCM plus the row's common-mode signal
     - cm_step and the model's cm rows
     - held
   * - S6
     - the results table gave cm_step's 0 codes without its source, 200 ohm and 0.5 pF, which is stiffer than int2 in phase 1
     - minor
     - the table and the quantizer's note name the source
     - model_cm_step (pending)
     - documents mended
