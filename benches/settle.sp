integrator settling, each stage with its DAC and next-stage load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/dac_unit.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/comp_n.spice
.include ../build/netlist/comp_p.spice
.include ../build/netlist/flash8.spice
.include ../cells/quantizer.spice
.include ../cells/integrator.spice

.param vdd=1.2 vddd=1.2 mode=1
.param T={mode > 0.5 ? 81.38n : 325.52n}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp_src 0 0.8
vrefn vrefn_src 0 0.4
vvcm vcm_src 0 0.6
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rvcm vcm_src vcm 10
iref 0 iref 5u
vmode mode 0 {mode*vdd}

* CLOCK PHASES
* Non-overlap gaps of 2 ns, P1 and the strobe start 1.5 ns after the cycle, the
* advanced phases end 1 ns early. 0.3 ns edges through 100 ohm. The run starts in
* phase 1 so that only the CMFB nodes float at the operating point.
vp1 p1_src 0 pulse({vddd} 0 {T/2-0.5n} 0.3n 0.3n {T/2+1.7n} {T})
vp1b p1b_src 0 pulse(0 {vddd} {T/2-0.5n} 0.3n 0.3n {T/2+1.7n} {T})
vp1a p1a_src 0 pulse({vddd} 0 {T/2-1.5n} 0.3n 0.3n {T/2+2.7n} {T})
vp1ab p1ab_src 0 pulse(0 {vddd} {T/2-1.5n} 0.3n 0.3n {T/2+2.7n} {T})
vp2 p2_src 0 pulse(0 {vddd} {T/2+1.5n} 0.3n 0.3n {T/2-2.3n} {T})
vp2b p2b_src 0 pulse({vddd} 0 {T/2+1.5n} 0.3n 0.3n {T/2-2.3n} {T})
vp2a p2a_src 0 pulse(0 {vddd} {T/2+1.5n} 0.3n 0.3n {T/2-3.3n} {T})
vp2ab p2ab_src 0 pulse({vddd} 0 {T/2+1.5n} 0.3n 0.3n {T/2-3.3n} {T})
vstb stb_src 0 pulse({vddd} 0 {T/2-0.5n} 0.3n 0.3n {T/2+1.7n} {T})
rp1 p1_src p1 100
rp1b p1b_src p1b 100
rp1a p1a_src p1a 100
rp1ab p1ab_src p1ab 100
rp2 p2_src p2 100
rp2b p2b_src p2b 100
rp2a p2a_src p2a 100
rp2ab p2ab_src p2ab 100
rstb stb_src stb 100
* EVENTS
* cycle 1, 5, 10  int1 phase 2, x1 steps by +0.1, -0.1 and +0.1 V
* cycle 4, 9      int1 phase 1, Cs2 from code 4 lands on x1 = +0.25 and -0.25 V
* cycle 5, 10     int1 phase 1, Cs2 from code 0 and 8 lands on x1 = +0.25 and -0.25 V
* cycle 3, 8      int2 phase 2, x2 steps by +0.3 and -0.3 V
* int1 holds code 4 throughout, so x1 moves by u/2 in the phase 2 after u is sampled.

* INPUT
vinp inp_src 0 pwl(0 0.600 {1*T+0.2n} 0.600 {1*T+0.7n} 0.700 {2*T+0.2n} 0.700 {2*T+0.7n} 0.650 {3*T+0.2n} 0.650
+ {3*T+0.7n} 0.700 {4*T+0.2n} 0.700 {4*T+0.7n} 0.600 {5*T+0.2n} 0.600 {5*T+0.7n} 0.500 {6*T+0.2n} 0.500
+ {6*T+0.7n} 0.400 {7*T+0.2n} 0.400 {7*T+0.7n} 0.500 {9*T+0.2n} 0.500 {9*T+0.7n} 0.600 {10*T+0.2n} 0.600
+ {10*T+0.7n} 0.700)
rinp inp_src inp 50
vinn inn_src 0 pwl(0 0.600 {1*T+0.2n} 0.600 {1*T+0.7n} 0.500 {2*T+0.2n} 0.500 {2*T+0.7n} 0.550 {3*T+0.2n} 0.550
+ {3*T+0.7n} 0.500 {4*T+0.2n} 0.500 {4*T+0.7n} 0.600 {5*T+0.2n} 0.600 {5*T+0.7n} 0.700 {6*T+0.2n} 0.700
+ {6*T+0.7n} 0.800 {7*T+0.2n} 0.800 {7*T+0.7n} 0.700 {9*T+0.2n} 0.700 {9*T+0.7n} 0.600 {10*T+0.2n} 0.600
+ {10*T+0.7n} 0.500)
rinn inn_src inn 50

* RESETS
* int2 is held in reset between its steps so that x2 stays in range, and keeps
* sampling x1 meanwhile, so int1 always sees its load.
vrst1 rst1_src 0 pwl(0 {vddd} {1*T+0.2n} {vddd} {1*T+0.2n+0.2n} 0)
rrst1 rst1_src rst1 100
vrst1b rst1b_src 0 pwl(0 0 {1*T+0.2n} 0 {1*T+0.2n+0.2n} {vddd})
rrst1b rst1b_src rst1b 100
vrst2 rst2_src 0 pwl(0 {vddd} {1*T+0.2n} {vddd} {1*T+0.2n+0.2n} 0 {2*T+0.2n} 0 {2*T+0.2n+0.2n} {vddd} {3*T+0.2n} {vddd}
+ {3*T+0.2n+0.2n} 0 {4*T+0.2n} 0 {4*T+0.2n+0.2n} {vddd} {8*T+0.2n} {vddd} {8*T+0.2n+0.2n} 0 {9*T+0.2n} 0
+ {9*T+0.2n+0.2n} {vddd})
rrst2 rst2_src rst2 100
vrst2b rst2b_src 0 pwl(0 0 {1*T+0.2n} 0 {1*T+0.2n+0.2n} {vddd} {2*T+0.2n} {vddd} {2*T+0.2n+0.2n} 0 {3*T+0.2n} 0
+ {3*T+0.2n+0.2n} {vddd} {4*T+0.2n} {vddd} {4*T+0.2n+0.2n} 0 {8*T+0.2n} 0 {8*T+0.2n+0.2n} {vddd} {9*T+0.2n} {vddd}
+ {9*T+0.2n+0.2n} 0)
rrst2b rst2b_src rst2b 100

* DAC GATES
* int1 holds code 4 (units 0-3 HI, 4-7 LO) throughout. int2 takes code 4, or 0 and 8
* to precharge its units against x1 before cycles 5 and 10.
vlow low 0 0
vhigh high 0 {vddd}
vg1 g1_src 0 pulse(0 {vddd} {T/2+1.5n} 0.3n 0.3n {T/2-2.3n} {T})
rg1 g1_src g1 100
vg1b g1b_src 0 pulse({vddd} 0 {T/2+1.5n} 0.3n 0.3n {T/2-2.3n} {T})
rg1b g1b_src g1b 100
vahi ahi_src 0 pwl(0 0 {0*T+T/2+1.5n} 0 {0*T+T/2+1.8n} {vddd} {(0+1)*T-0.8n} {vddd} {(0+1)*T-0.5n} 0 {1*T+T/2+1.5n} 0
+ {1*T+T/2+1.8n} {vddd} {(1+1)*T-0.8n} {vddd} {(1+1)*T-0.5n} 0 {2*T+T/2+1.5n} 0 {2*T+T/2+1.8n} {vddd} {(2+1)*T-0.8n} {vddd}
+ {(2+1)*T-0.5n} 0 {3*T+T/2+1.5n} 0 {3*T+T/2+1.8n} {vddd} {(3+1)*T-0.8n} {vddd} {(3+1)*T-0.5n} 0 {5*T+T/2+1.5n} 0
+ {5*T+T/2+1.8n} {vddd} {(5+1)*T-0.8n} {vddd} {(5+1)*T-0.5n} 0 {6*T+T/2+1.5n} 0 {6*T+T/2+1.8n} {vddd} {(6+1)*T-0.8n} {vddd}
+ {(6+1)*T-0.5n} 0 {7*T+T/2+1.5n} 0 {7*T+T/2+1.8n} {vddd} {(7+1)*T-0.8n} {vddd} {(7+1)*T-0.5n} 0 {8*T+T/2+1.5n} 0
+ {8*T+T/2+1.8n} {vddd} {(8+1)*T-0.8n} {vddd} {(8+1)*T-0.5n} 0 {9*T+T/2+1.5n} 0 {9*T+T/2+1.8n} {vddd} {(9+1)*T-0.8n} {vddd}
+ {(9+1)*T-0.5n} 0 {10*T+T/2+1.5n} 0 {10*T+T/2+1.8n} {vddd} {(10+1)*T-0.8n} {vddd} {(10+1)*T-0.5n} 0)
rahi ahi_src ahi 100
vahib ahib_src 0 pwl(0 {vddd} {0*T+T/2+1.5n} {vddd} {0*T+T/2+1.8n} 0 {(0+1)*T-0.8n} 0 {(0+1)*T-0.5n} {vddd} {1*T+T/2+1.5n} {vddd}
+ {1*T+T/2+1.8n} 0 {(1+1)*T-0.8n} 0 {(1+1)*T-0.5n} {vddd} {2*T+T/2+1.5n} {vddd} {2*T+T/2+1.8n} 0 {(2+1)*T-0.8n} 0
+ {(2+1)*T-0.5n} {vddd} {3*T+T/2+1.5n} {vddd} {3*T+T/2+1.8n} 0 {(3+1)*T-0.8n} 0 {(3+1)*T-0.5n} {vddd} {5*T+T/2+1.5n} {vddd}
+ {5*T+T/2+1.8n} 0 {(5+1)*T-0.8n} 0 {(5+1)*T-0.5n} {vddd} {6*T+T/2+1.5n} {vddd} {6*T+T/2+1.8n} 0 {(6+1)*T-0.8n} 0
+ {(6+1)*T-0.5n} {vddd} {7*T+T/2+1.5n} {vddd} {7*T+T/2+1.8n} 0 {(7+1)*T-0.8n} 0 {(7+1)*T-0.5n} {vddd} {8*T+T/2+1.5n} {vddd}
+ {8*T+T/2+1.8n} 0 {(8+1)*T-0.8n} 0 {(8+1)*T-0.5n} {vddd} {9*T+T/2+1.5n} {vddd} {9*T+T/2+1.8n} 0 {(9+1)*T-0.8n} 0
+ {(9+1)*T-0.5n} {vddd} {10*T+T/2+1.5n} {vddd} {10*T+T/2+1.8n} 0 {(10+1)*T-0.8n} 0 {(10+1)*T-0.5n} {vddd})
rahib ahib_src ahib 100
valo alo_src 0 pwl(0 0 {4*T+T/2+1.5n} 0 {4*T+T/2+1.8n} {vddd} {(4+1)*T-0.8n} {vddd} {(4+1)*T-0.5n} 0)
ralo alo_src alo 100
valob alob_src 0 pwl(0 {vddd} {4*T+T/2+1.5n} {vddd} {4*T+T/2+1.8n} 0 {(4+1)*T-0.8n} 0 {(4+1)*T-0.5n} {vddd})
ralob alob_src alob 100
vbhi bhi_src 0 pwl(0 0 {9*T+T/2+1.5n} 0 {9*T+T/2+1.8n} {vddd} {(9+1)*T-0.8n} {vddd} {(9+1)*T-0.5n} 0)
rbhi bhi_src bhi 100
vbhib bhib_src 0 pwl(0 {vddd} {9*T+T/2+1.5n} {vddd} {9*T+T/2+1.8n} 0 {(9+1)*T-0.8n} 0 {(9+1)*T-0.5n} {vddd})
rbhib bhib_src bhib 100
vblo blo_src 0 pwl(0 0 {0*T+T/2+1.5n} 0 {0*T+T/2+1.8n} {vddd} {(0+1)*T-0.8n} {vddd} {(0+1)*T-0.5n} 0 {1*T+T/2+1.5n} 0
+ {1*T+T/2+1.8n} {vddd} {(1+1)*T-0.8n} {vddd} {(1+1)*T-0.5n} 0 {2*T+T/2+1.5n} 0 {2*T+T/2+1.8n} {vddd} {(2+1)*T-0.8n} {vddd}
+ {(2+1)*T-0.5n} 0 {3*T+T/2+1.5n} 0 {3*T+T/2+1.8n} {vddd} {(3+1)*T-0.8n} {vddd} {(3+1)*T-0.5n} 0 {4*T+T/2+1.5n} 0
+ {4*T+T/2+1.8n} {vddd} {(4+1)*T-0.8n} {vddd} {(4+1)*T-0.5n} 0 {5*T+T/2+1.5n} 0 {5*T+T/2+1.8n} {vddd} {(5+1)*T-0.8n} {vddd}
+ {(5+1)*T-0.5n} 0 {6*T+T/2+1.5n} 0 {6*T+T/2+1.8n} {vddd} {(6+1)*T-0.8n} {vddd} {(6+1)*T-0.5n} 0 {7*T+T/2+1.5n} 0
+ {7*T+T/2+1.8n} {vddd} {(7+1)*T-0.8n} {vddd} {(7+1)*T-0.5n} 0 {8*T+T/2+1.5n} 0 {8*T+T/2+1.8n} {vddd} {(8+1)*T-0.8n} {vddd}
+ {(8+1)*T-0.5n} 0 {10*T+T/2+1.5n} 0 {10*T+T/2+1.8n} {vddd} {(10+1)*T-0.8n} {vddd} {(10+1)*T-0.5n} 0)
rblo blo_src blo 100
vblob blob_src 0 pwl(0 {vddd} {0*T+T/2+1.5n} {vddd} {0*T+T/2+1.8n} 0 {(0+1)*T-0.8n} 0 {(0+1)*T-0.5n} {vddd} {1*T+T/2+1.5n} {vddd}
+ {1*T+T/2+1.8n} 0 {(1+1)*T-0.8n} 0 {(1+1)*T-0.5n} {vddd} {2*T+T/2+1.5n} {vddd} {2*T+T/2+1.8n} 0 {(2+1)*T-0.8n} 0
+ {(2+1)*T-0.5n} {vddd} {3*T+T/2+1.5n} {vddd} {3*T+T/2+1.8n} 0 {(3+1)*T-0.8n} 0 {(3+1)*T-0.5n} {vddd} {4*T+T/2+1.5n} {vddd}
+ {4*T+T/2+1.8n} 0 {(4+1)*T-0.8n} 0 {(4+1)*T-0.5n} {vddd} {5*T+T/2+1.5n} {vddd} {5*T+T/2+1.8n} 0 {(5+1)*T-0.8n} 0
+ {(5+1)*T-0.5n} {vddd} {6*T+T/2+1.5n} {vddd} {6*T+T/2+1.8n} 0 {(6+1)*T-0.8n} 0 {(6+1)*T-0.5n} {vddd} {7*T+T/2+1.5n} {vddd}
+ {7*T+T/2+1.8n} 0 {(7+1)*T-0.8n} 0 {(7+1)*T-0.5n} {vddd} {8*T+T/2+1.5n} {vddd} {8*T+T/2+1.8n} 0 {(8+1)*T-0.8n} 0
+ {(8+1)*T-0.5n} {vddd} {10*T+T/2+1.5n} {vddd} {10*T+T/2+1.8n} 0 {(10+1)*T-0.8n} 0 {(10+1)*T-0.5n} {vddd})
rblob blob_src blob 100

* DEVICES UNDER TEST
xbias iref mode ib1 ib2 vdda 0 bias
xint1 inp inn x1p x1n vrefp vrefn vcm ib1 rst1 rst1b p1 p1b p1a p1ab p2 p2b p2a p2ab
+ g1 g1 g1 g1 low low low low g1b g1b g1b g1b high high high high
+ low low low low g1 g1 g1 g1 high high high high g1b g1b g1b g1b vdda 0 int1
xint2 x1p x1n x2p x2n vrefp vrefn vcm ib2 rst2 rst2b p1 p1b p1a p1ab p2 p2b p2a p2ab
+ ahi ahi ahi ahi bhi bhi bhi bhi ahib ahib ahib ahib bhib bhib bhib bhib
+ alo alo alo alo blo blo blo blo alob alob alob alob blob blob blob blob vdda 0 int2
xquant x2p x2n vrefp vrefn stb dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ vdda 0 vddd 0 quantizer
xw_x1p x1p 0 cparasitic C=15f
xw_x1n x1n 0 cparasitic C=15f
xw_x2p x2p 0 cparasitic C=25f
xw_x2n x2n 0 cparasitic C=25f

* START-UP STATE
* With the supplies at zero and reset held, each OTA can rest with its inputs and
* outputs near VSSA, where the tail is off. The run starts from the working state.
.ic v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6
+ v(xint1.sump)=0.6 v(xint1.sumn)=0.6 v(xint2.sump)=0.6 v(xint2.sumn)=0.6
+ v(xint1.xota.cmc)=0.33 v(xint2.xota.cmc)=0.33

* Trapezoidal integration keeps the settling tails' ringing, which Gear damps at any
* step above about T/800 (int2 read 0.7 ns early at T/100). The step limit is T/100,
* as at T/50 int2 read 0.3 ns early.
.options method=trap reltol=1e-4 acct
.save v(x1p) v(x1n) v(x2p) v(x2n) v(period)

* MEASUREMENT
* Each event is timed from its phase edge to where the output last enters the band
* around the value just before the top-plate switch opens, interpolated between the
* last sample outside and the first inside. Phase 2 bands are 0.1% of the step,
* phase 1 bands 0.1% of the 0.25 V step that Cs2 brings to x1.
vperiod period 0 {T}
.tran {T/2000} {11*T} 0 {T/100}
.control
run
let per = v(period)[0]
let index = vector(length(time))
let int1_ns = 0
let int2_ns = 0

* EVENTS
* Phase edge in periods and integrator of each event. Phase 2 edges (half periods)
* take a band of 0.1% of the step, phase 1 edges a fixed 0.25 mV.
compose edges values 1.5 5.5 10.5 4 5 9 10 3.5 8.5
compose stage values 1 1 1 1 1 1 1 2 2
let count = 0
foreach event int1_up int1_down int1_up2 int1_mid_pos int1_kick_pos int1_mid_neg int1_kick_neg int2_up int2_down
let edge = edges[count]*per
let second = stage[count] eq 2
let y = (v(x1p) - v(x1n))*(1 - second) + (v(x2p) - v(x2n))*second
let ts = edge + 1.65e-9
let te = edge + 0.5*per - 1.8e-9
let tb = edge + 1.0e-9
meas tran {$event}_final find y at=$&te
meas tran {$event}_start find y at=$&tb
let band = 0.00025
if edges[count] - floor(edges[count]) > 0.25
let band = 1e-3*abs({$event}_final - {$event}_start)
end
let err = abs(y - {$event}_final) - band
let k = vecmax((time gt ts) * (time lt te) * (err gt 0) * index)
let ns = 0
if k > 0
let ns = 1e9*(time[k] - ts)
if err[k+1] < 0
let ns = 1e9*(time[k] + (time[k+1] - time[k])*err[k]/(err[k] - err[k+1]) - ts)
end
end
* ngspice keeps the braces of a substituted name in an if, so the tests use ns.
let {$event}_ns = ns
let {$event}_step_mv = 1e3*({$event}_final - {$event}_start)
print {$event}_ns {$event}_step_mv
if second
if ns > int2_ns
let int2_ns = ns
end
else
if ns > int1_ns
let int1_ns = ns
end
end
let count = count + 1
end

print int1_ns
print int2_ns
rusage all
.endc
.end
