Start-up bench: loop filter from zero supplies, reset released 1 us after the ramp
.include models.spice
.include ../cells/integrator.spice
.include ../cells/adc_core.spice
.param vdd=1.2 vddd=1.2 mode=1

* TIMING
.param period={mode > 0.5 ? 1/12.288e6 : 1/3.072e6}
.param edge=0.3n
.param ramp=1u
.param tfirst={period/4}
* Release falls in the low half of a cycle, at least 1 us after the ramp.
.param before={ceil((2*ramp - tfirst)/period - 0.75)}
.param trelease={tfirst + (before + 0.75)*period}
.param tlast={trelease - 0.75*period}

.options acct method=gear reltol=1e-3 chgtol=3e-13 abstol=1e-11 gmin=1e-11 rshunt=1e12 noopiter
.tran {period/50} {trelease + 5*period}

* SUPPLIES AND REFERENCES, RAMPED FROM ZERO
VDDA vdda 0 pwl(0 0 {ramp} {vdd})
VSSA vssa 0 0
VDDD vddd 0 pwl(0 0 {ramp} {vddd})
VSSD vssd 0 0
Vrefp vrefp_src 0 pwl(0 0 {ramp} 0.8)
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 pwl(0 0 {ramp} 0.4)
Rrefn vrefn_src vrefn 10
Vcm vcm_src 0 pwl(0 0 {ramp} 0.6)
Rcm vcm_src vcm 10
Iref 0 iref pwl(0 0 {ramp} 5u)

* CLOCK, RESET, MODE
Vclk clk_src 0 pulse(0 {vddd} {tfirst} {edge} {edge} {period/2 - edge} {period})
Rclk clk_src clk 50
Vreset reset_src 0 pwl(0 0 {trelease} 0 {trelease + edge} {vddd})
Rreset reset_src rst_n 50
Vmode mode_src 0 pwl(0 0 {ramp} {mode*vddd})
Rmode mode_src mode 1k

* INPUT AT VCM, DAC CODE AT MID-SCALE
Rinp vcm_src inp 100
Rinn vcm_src inn 100
Vhigh code_high 0 pwl(0 0 {ramp} {vddd})
Rt0 code_high t0 100
Rt1 code_high t1 100
Rt2 code_high t2 100
Rt3 code_high t3 100
Rt4 vssd t4 100
Rt5 vssd t5 100
Rt6 vssd t6 100
Rt7 vssd t7 100

* LOOP FILTER
xloop inp inn x2p x2n stb vrefp vrefn vcm iref mode clk rst_n
+ t0 t1 t2 t3 t4 t5 t6 t7 vdda vssa vddd vssd adc_loop

* QUANTIZER LOADS
* Gates of 16 comparators and the routes to them
xl_x2p x2p vssa cparasitic C=0.2p
xl_x2n x2n vssa cparasitic C=0.2p
xl_stb stb vssd cparasitic C=0.3p

* TIMES FOR THE MEASURES
Vperiod period_value 0 {period}
Vrelease release_value 0 {trelease}

.control
save v(period_value) v(release_value) v(vcm) v(xloop.x1p) v(xloop.x1n) v(x2p) v(x2n)
run
rusage all
let period = v(period_value)[0]
let trelease = v(release_value)[0]
let x1_diff = v(xloop.x1p) - v(xloop.x1n)
let x2_diff = v(x2p) - v(x2n)
let x1_cm = (v(xloop.x1p) + v(xloop.x1n))/2 - v(vcm)
let x2_cm = (v(x2p) + v(x2n))/2 - v(vcm)

* LAST PHASE 2 UNDER RESET
* Phase 2 ends after the rising CLK edge, so each sample is taken at that edge.
let at = trelease - 0.75*period
meas tran x1_reset find x1_diff at=$&at
meas tran x2_reset find x2_diff at=$&at
let reset_diff_mv = 1e3*abs(x1_reset)
if 1e3*abs(x2_reset) gt reset_diff_mv
  let reset_diff_mv = 1e3*abs(x2_reset)
end
print reset_diff_mv

* FIRST CYCLES AFTER RELEASE
* The phase 2 that reset ends in, and the next four
let cm_err_mv = 0
let cycle = 0
while cycle lt 5
  let at = trelease + (cycle + 0.25)*period
  meas tran x1_after find x1_cm at=$&at
  meas tran x2_after find x2_cm at=$&at
  if 1e3*abs(x1_after) gt cm_err_mv
    let cm_err_mv = 1e3*abs(x1_after)
  end
  if 1e3*abs(x2_after) gt cm_err_mv
    let cm_err_mv = 1e3*abs(x2_after)
  end
  let cycle = cycle + 1
end
print cm_err_mv
.endc
