* Sources on their own nodes put breakpoints every 0.25 ns from 1 to 4.75 ns after
* each rising CLK edge and every 0.5 ns on to 8.5 ns, where the corners' strobes
* fall and the 16 comparators regenerate. ngspice shortens its step at each
* breakpoint, so the regeneration is never taken in one long step. A long step
* there failed Newton and ended the run with "timestep too small". With 0.5 ns
* spacing through the whole window two narrow runs at typical stopped while a
* kicked comparator decided (doc/notes/core-convergence_stops.md).
Vguide0 guide0 0 pulse(0 1 {tfirst + 1n} 0.25n 0.25n 0.25n {period})
Rguide0 guide0 0 1k
Vguide1 guide1 0 pulse(0 1 {tfirst + 2n} 0.25n 0.25n 0.25n {period})
Rguide1 guide1 0 1k
Vguide2 guide2 0 pulse(0 1 {tfirst + 3n} 0.25n 0.25n 0.25n {period})
Rguide2 guide2 0 1k
Vguide3 guide3 0 pulse(0 1 {tfirst + 4n} 0.25n 0.25n 0.25n {period})
Rguide3 guide3 0 1k
Vguide4 guide4 0 pulse(0 1 {tfirst + 5n} 0.5n 0.5n 0.5n {period})
Rguide4 guide4 0 1k
Vguide5 guide5 0 pulse(0 1 {tfirst + 7n} 0.5n 0.5n 0.5n {period})
Rguide5 guide5 0 1k
* Phase 2 opens and the DAC code moves in the 4 ns after each falling edge.
Vguide6 guide6 0 pulse(0 1 {tfirst + period/2 + 0.5n} 0.5n 0.5n 0.5n {period})
Rguide6 guide6 0 1k
Vguide7 guide7 0 pulse(0 1 {tfirst + period/2 + 2.5n} 0.5n 0.5n 0.5n {period})
Rguide7 guide7 0 1k
