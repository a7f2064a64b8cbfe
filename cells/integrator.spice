* Delaying switched-capacitor integrators of the loop filter

.subckt int1 INP INN OUTP OUTN VREFP VREFN VCM IBIAS RST RSTB P1 P1B P1A P1AB P2 P2B P2A P2AB
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7
+ LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 VDDA VSSA

* DAC AND SAMPLING ARRAY
* Each unit samples the input in phase 1 and is returned to a reference in phase 2.
xu0 INP INN TOPP TOPN VREFP VREFN P1 P1B HI0 HIB0 LO0 LOB0 VDDA VSSA dac_unit cap_side=14u
xu1 INP INN TOPP TOPN VREFP VREFN P1 P1B HI1 HIB1 LO1 LOB1 VDDA VSSA dac_unit cap_side=14u
xu2 INP INN TOPP TOPN VREFP VREFN P1 P1B HI2 HIB2 LO2 LOB2 VDDA VSSA dac_unit cap_side=14u
xu3 INP INN TOPP TOPN VREFP VREFN P1 P1B HI3 HIB3 LO3 LOB3 VDDA VSSA dac_unit cap_side=14u
xu4 INP INN TOPP TOPN VREFP VREFN P1 P1B HI4 HIB4 LO4 LOB4 VDDA VSSA dac_unit cap_side=14u
xu5 INP INN TOPP TOPN VREFP VREFN P1 P1B HI5 HIB5 LO5 LOB5 VDDA VSSA dac_unit cap_side=14u
xu6 INP INN TOPP TOPN VREFP VREFN P1 P1B HI6 HIB6 LO6 LOB6 VDDA VSSA dac_unit cap_side=14u
xu7 INP INN TOPP TOPN VREFP VREFN P1 P1B HI7 HIB7 LO7 LOB7 VDDA VSSA dac_unit cap_side=14u

* TOP-PLATE SWITCHES
* The VCM switches open on P1A, ahead of the bottom plates, so the sampled charge
* does not depend on the input. At 0.6 V, 1.08 V and -40 C (ss) the NMOS is off and
* a 10u PMOS has about 8 kohm, so the PMOS carries these: 96u for about 0.8 kohm,
* 2 ns with Cs1. The reset gates need several cycles at that corner.
xn_vcmp TOPP P1A VCM VSSA sg13_lv_nmos w=20u l=0.13u ng=2 m=1
xp_vcmp TOPP P1AB VCM VDDA sg13_lv_pmos w=96u l=0.13u ng=8 m=1
xn_vcmn TOPN P1A VCM VSSA sg13_lv_nmos w=20u l=0.13u ng=2 m=1
xp_vcmn TOPN P1AB VCM VDDA sg13_lv_pmos w=96u l=0.13u ng=8 m=1
xn_sump TOPP P2A SUMN VSSA sg13_lv_nmos w=20u l=0.13u ng=2 m=1
xp_sump TOPP P2AB SUMN VDDA sg13_lv_pmos w=96u l=0.13u ng=8 m=1
xn_sumn TOPN P2A SUMP VSSA sg13_lv_nmos w=20u l=0.13u ng=2 m=1
xp_sumn TOPN P2AB SUMP VDDA sg13_lv_pmos w=96u l=0.13u ng=8 m=1

* AMPLIFIER AND FEEDBACK
* Cf = 16 units of the DAC's 14u capacitor, 4.8 pF, so a1 = 1/2 tracks the array
xota SUMP SUMN OUTP OUTN VCM IBIAS P1 P1B P2 P2B RST RSTB VDDA VSSA ota width_scale=1 miller_side=36u pair_w=60u load_w=40u load_l=1u zero_l=9u
xcfp SUMN OUTP cap_cmim w=14u l=14u m=16
xcfn SUMP OUTN cap_cmim w=14u l=14u m=16

* RESET
* Reset shorts each feedback capacitor and also ties each summing node to VCM, so
* the OTA cannot hold its inputs and outputs near VSSA, a second stable state of the
* short alone. The ties are four times the shorts, so they win against a latched
* output. RST and RSTB from one gate pair drive both, so they open together.
xn_rstp SUMN RST OUTP VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xp_rstp SUMN RSTB OUTP VDDA sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xn_rstn SUMP RST OUTN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xp_rstn SUMP RSTB OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xn_tiep SUMP RST VCM VSSA sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xp_tiep SUMP RSTB VCM VDDA sg13_lv_pmos w=32u l=0.13u ng=4 m=1
xn_tien SUMN RST VCM VSSA sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xp_tien SUMN RSTB VCM VDDA sg13_lv_pmos w=32u l=0.13u ng=4 m=1

* WIRE LOADS
xw_topp TOPP VSSA cparasitic C=20f $ top-plate bus along eight 300 fF units, about 200 um
xw_topn TOPN VSSA cparasitic C=20f
xw_sump SUMP VSSA cparasitic C=5f $ short runs to the OTA gates
xw_sumn SUMN VSSA cparasitic C=5f
xw_outp OUTP VSSA cparasitic C=10f $ OTA to the feedback capacitor, about 100 um
xw_outn OUTN VSSA cparasitic C=10f
.ends int1

.subckt int2 INP INN OUTP OUTN VREFP VREFN VCM IBIAS RST RSTB P1 P1B P1A P1AB P2 P2B P2A P2AB
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7
+ LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 VDDA VSSA

* DAC AND SAMPLING ARRAY
* The units sample x1, the first integrator's output, in phase 1.
xu0 INP INN TOPP TOPN VREFP VREFN P1 P1B HI0 HIB0 LO0 LOB0 VDDA VSSA dac_unit cap_side=5.72u input_w=6u input_ng=1 ref_w=3u
xu1 INP INN TOPP TOPN VREFP VREFN P1 P1B HI1 HIB1 LO1 LOB1 VDDA VSSA dac_unit cap_side=5.72u input_w=6u input_ng=1 ref_w=3u
xu2 INP INN TOPP TOPN VREFP VREFN P1 P1B HI2 HIB2 LO2 LOB2 VDDA VSSA dac_unit cap_side=5.72u input_w=6u input_ng=1 ref_w=3u
xu3 INP INN TOPP TOPN VREFP VREFN P1 P1B HI3 HIB3 LO3 LOB3 VDDA VSSA dac_unit cap_side=5.72u input_w=6u input_ng=1 ref_w=3u
xu4 INP INN TOPP TOPN VREFP VREFN P1 P1B HI4 HIB4 LO4 LOB4 VDDA VSSA dac_unit cap_side=5.72u input_w=6u input_ng=1 ref_w=3u
xu5 INP INN TOPP TOPN VREFP VREFN P1 P1B HI5 HIB5 LO5 LOB5 VDDA VSSA dac_unit cap_side=5.72u input_w=6u input_ng=1 ref_w=3u
xu6 INP INN TOPP TOPN VREFP VREFN P1 P1B HI6 HIB6 LO6 LOB6 VDDA VSSA dac_unit cap_side=5.72u input_w=6u input_ng=1 ref_w=3u
xu7 INP INN TOPP TOPN VREFP VREFN P1 P1B HI7 HIB7 LO7 LOB7 VDDA VSSA dac_unit cap_side=5.72u input_w=6u input_ng=1 ref_w=3u

* TOP-PLATE SWITCHES
* 24u PMOS, about 3 kohm at ss, -40 C, 1.3 ns with Cs2
xn_vcmp TOPP P1A VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xp_vcmp TOPP P1AB VCM VDDA sg13_lv_pmos w=24u l=0.13u ng=2 m=1
xn_vcmn TOPN P1A VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xp_vcmn TOPN P1AB VCM VDDA sg13_lv_pmos w=24u l=0.13u ng=2 m=1
xn_sump TOPP P2A SUMN VSSA sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xp_sump TOPP P2AB SUMN VDDA sg13_lv_pmos w=24u l=0.13u ng=2 m=1
xn_sumn TOPN P2A SUMP VSSA sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xp_sumn TOPN P2AB SUMP VDDA sg13_lv_pmos w=24u l=0.13u ng=2 m=1

* AMPLIFIER AND FEEDBACK
* Cf = 4 units of 50 fF, so a2 = 2
xota SUMP SUMN OUTP OUTN VCM IBIAS P1 P1B P2 P2B RST RSTB VDDA VSSA ota width_scale=0.5 miller_side=14u
xcfp SUMN OUTP cap_cmim w=5.72u l=5.72u m=4
xcfn SUMP OUTN cap_cmim w=5.72u l=5.72u m=4
* A dummy equal to Cs2 joins each summing node in phase 1 and is cleared to VCM in
* phase 2. It holds the feedback factor near 0.3 while the comparators kick x2.
* Without it the factor rises to 0.77 and OTA2 keeps only 55 degrees in the narrow mode.
xcdp DUMP VCM cap_cmim w=5.72u l=5.72u m=8
xcdn DUMN VCM cap_cmim w=5.72u l=5.72u m=8
xn_dsump DUMP P1 SUMN VSSA sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xp_dsump DUMP P1B SUMN VDDA sg13_lv_pmos w=24u l=0.13u ng=2 m=1
xn_dsumn DUMN P1 SUMP VSSA sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xp_dsumn DUMN P1B SUMP VDDA sg13_lv_pmos w=24u l=0.13u ng=2 m=1
xn_dvcmp DUMP P2 VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp_dvcmp DUMP P2B VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn_dvcmn DUMN P2 VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp_dvcmn DUMN P2B VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* RESET
* As in int1, ties four times the shorts
xn_rstp SUMN RST OUTP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp_rstp SUMN RSTB OUTP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn_rstn SUMP RST OUTN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp_rstn SUMP RSTB OUTN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn_tiep SUMP RST VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xp_tiep SUMP RSTB VCM VDDA sg13_lv_pmos w=16u l=0.13u ng=2 m=1
xn_tien SUMN RST VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xp_tien SUMN RSTB VCM VDDA sg13_lv_pmos w=16u l=0.13u ng=2 m=1

* WIRE LOADS
xw_topp TOPP VSSA cparasitic C=8f $ eight 50 fF units
xw_topn TOPN VSSA cparasitic C=8f
xw_sump SUMP VSSA cparasitic C=3f
xw_sumn SUMN VSSA cparasitic C=3f
xw_outp OUTP VSSA cparasitic C=5f
xw_outn OUTN VSSA cparasitic C=5f
.ends int2
