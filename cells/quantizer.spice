* Two single-ended flashes on one ladder

.subckt quantizer VINP VINN VREFP VREFN STB DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 VDDA VSSA VDDD VSSD

* FLASHES
* Both strings are joined tap by tap, so the two flashes compare against the same
* nodes and each tap sees half the string resistance.
xp VINP VREFP VREFN STB T0 T1 T2 T3 T4 T5 T6 T7 DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 VDDA VSSA VDDD VSSD flash8
xn VINN VREFP VREFN STB T0 T1 T2 T3 T4 T5 T6 T7 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 VDDA VSSA VDDD VSSD flash8

* WIRE LOADS
* Taps run about 150 um between the two placed cores.
xw_t0 T0 VSSA cparasitic C=12f
xw_t1 T1 VSSA cparasitic C=12f
xw_t2 T2 VSSA cparasitic C=12f
xw_t3 T3 VSSA cparasitic C=12f
xw_t4 T4 VSSA cparasitic C=12f
xw_t5 T5 VSSA cparasitic C=12f
xw_t6 T6 VSSA cparasitic C=12f
xw_t7 T7 VSSA cparasitic C=12f
* The input and strobe runs along each row of eight comparators are in flash8's
* extracted netlist; a run with --schematic goes without them.
xw_refp VREFP VSSA cparasitic C=10f
xw_refn VREFN VSSA cparasitic C=10f

.ends
