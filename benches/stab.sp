loop gain and phase margin of both OTAs, differential and common mode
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

* Each OTA is held static with its real capacitors and loads, in phase 2 (integrating
* code 4) and in phase 1 (holding while int2 samples x1). The phase sources drive the
* switches and DAC gates of both cases and are altered between the sweeps, so that each
* case is built once. OTA2 is held in phase 1 twice, with the comparators in precharge
* and with them strobed and decided, as for most of the phase. Decided, their tails are
* on and their input devices inverted, and each flash input grows from about 0.2 pF to
* 0.75 pF.
*
* DC paths for the operating point only, each through 1 TH: the summing nodes to VCM
* with the outputs' differential fed back, as the charge on Cs and Cf holds them, and
* each CMFB node to the voltage that its switched capacitors settle it to.

.subckt ota1_loop vdda vddd vrefp vrefn vcm mode p1 p1b p2 p2b
von on 0 {vddd}
voff off 0 0
iref 0 iref 5u
xbias iref mode ib1 ib2 vdda 0 bias
vinp inp_src 0 0.6
vinn inn_src 0 0.6
rinp inp_src inp 50
rinn inn_src inn 50
xint1 inp inn x1p x1n vrefp vrefn vcm ib1 off on p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2 p2 p2 off off off off p2b p2b p2b p2b on on on on
+ off off off off p2 p2 p2 p2 on on on on p2b p2b p2b p2b vdda 0 int1
xint2 x1p x1n x2p x2n vrefp vrefn vcm ib2 off on p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2 p2 p2 off off off off p2b p2b p2b p2b on on on on
+ off off off off p2 p2 p2 p2 on on on on p2b p2b p2b p2b vdda 0 int2
xw_x1p x1p 0 cparasitic C=15f
xw_x1n x1n 0 cparasitic C=15f
xcx2p x2p 0 cparasitic C=0.2p
xcx2n x2n 0 cparasitic C=0.2p
esp_xint1 sdcp_xint1 0 vol='v(vcm) + (v(x1n) - v(x1p))/2'
esn_xint1 sdcn_xint1 0 vol='v(vcm) + (v(x1p) - v(x1n))/2'
lsp_xint1 sdcp_xint1 xint1.sump 1T
lsn_xint1 sdcn_xint1 xint1.sumn 1T
ecm_xint1 cmdc_xint1 0 vol='v(xint1.xota.vr) + (v(x1p) + v(x1n))/2 - v(vcm)'
lcm_xint1 cmdc_xint1 xint1.xota.cmc 1T
esp_xint2 sdcp_xint2 0 vol='v(vcm) + (v(x2n) - v(x2p))/2'
esn_xint2 sdcn_xint2 0 vol='v(vcm) + (v(x2p) - v(x2n))/2'
lsp_xint2 sdcp_xint2 xint2.sump 1T
lsn_xint2 sdcn_xint2 xint2.sumn 1T
ecm_xint2 cmdc_xint2 0 vol='v(xint2.xota.vr) + (v(x2p) + v(x2n))/2 - v(vcm)'
lcm_xint2 cmdc_xint2 xint2.xota.cmc 1T
.ends ota1_loop

.subckt ota2_loop vdda vddd vrefp vrefn vcm mode p1 p1b p2 p2b stb
von on 0 {vddd}
voff off 0 0
iref 0 iref 5u
xbias iref mode ib1 ib2 vdda 0 bias
vx1p x1p_src 0 0.6
vx1n x1n_src 0 0.6
rx1p x1p_src x1p 1k
rx1n x1n_src x1n 1k
xint2 x1p x1n x2p x2n vrefp vrefn vcm ib2 off on p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2 p2 p2 off off off off p2b p2b p2b p2b on on on on
+ off off off off p2 p2 p2 p2 on on on on p2b p2b p2b p2b vdda 0 int2
xquant x2p x2n vrefp vrefn stb dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ vdda 0 vddd 0 quantizer
xw_x2p x2p 0 cparasitic C=25f
xw_x2n x2n 0 cparasitic C=25f
esp_xint2 sdcp_xint2 0 vol='v(vcm) + (v(x2n) - v(x2p))/2'
esn_xint2 sdcn_xint2 0 vol='v(vcm) + (v(x2p) - v(x2n))/2'
lsp_xint2 sdcp_xint2 xint2.sump 1T
lsn_xint2 sdcn_xint2 xint2.sumn 1T
ecm_xint2 cmdc_xint2 0 vol='v(xint2.xota.vr) + (v(x2p) + v(x2n))/2 - v(vcm)'
lcm_xint2 cmdc_xint2 xint2.xota.cmc 1T
* A decided StrongARM draws no current, so its state is not set by its inputs at DC and
* Newton can land either way or balanced. Each latch's moving node is tied through 1 TH
* to the value that the strobe gives it with x2 at VCM, 25 mV or more from every tap:
* comparators 0 to 3 decide high and 4 to 7 low in both flashes, as for code 4. With STB
* low the ties sit at the precharge values. The names are those of the extracted flash8.
ehigh latch_high 0 vol='v(vdda)*v(stb)/v(vddd)'
elow latch_low 0 vol='v(vdda) - v(latch_high)'
llatch_xp0 latch_high xquant.xp.x0_ob 1T
llatch_xp1 latch_high xquant.xp.x1_ob 1T
llatch_xp2 latch_low xquant.xp.x2_oa 1T
llatch_xp3 latch_low xquant.xp.x3_oa 1T
llatch_xp4 latch_low xquant.xp.x4_ob 1T
llatch_xp5 latch_low xquant.xp.x5_ob 1T
llatch_xp6 latch_low xquant.xp.x6_ob 1T
llatch_xp7 latch_low xquant.xp.x7_ob 1T
llatch_xn0 latch_high xquant.xn.x0_ob 1T
llatch_xn1 latch_high xquant.xn.x1_ob 1T
llatch_xn2 latch_low xquant.xn.x2_oa 1T
llatch_xn3 latch_low xquant.xn.x3_oa 1T
llatch_xn4 latch_low xquant.xn.x4_ob 1T
llatch_xn5 latch_low xquant.xn.x5_ob 1T
llatch_xn6 latch_low xquant.xn.x6_ob 1T
llatch_xn7 latch_low xquant.xn.x7_ob 1T
.ends ota2_loop

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vvcm vcm 0 0.6
vmode mode 0 {mode*vdd}

* PHASES
* Phase 2 first, with the DAC at code 4
vp1 p1 0 0
vp1b p1b 0 {vddd}
vp2 p2 0 {vddd}
vp2b p2b 0 0
vstb stb 0 0

* CASES
xloop1 vdda vddd vrefp vrefn vcm mode p1 p1b p2 p2b ota1_loop
xloop2 vdda vddd vrefp vrefn vcm mode p1 p1b p2 p2b stb ota2_loop

* LOOP PROBES
* The loops are broken at each OTA's output straps, between the output devices and
* everything that the outputs drive, CMFB sense capacitors included. The voltage
* sources across the straps and the currents into the outputs are the two injections
* of the double-injection method. The cases are symmetric, so differential and common-
* mode signals do not mix, and each sweep measures both loops of an OTA: the first
* drives the differential voltage and the common-mode current, the second the
* differential current and the common-mode voltage.
vpp_ota1 xloop1.xint1.xota.outpd xloop1.x1p dc 0 ac 1
vpn_ota1 xloop1.xint1.xota.outnd xloop1.x1n dc 0 ac 1 180
iip_ota1 0 xloop1.x1p dc 0 ac 1
iin_ota1 0 xloop1.x1n dc 0 ac 1
vpp_ota2 xloop2.xint2.xota.outpd xloop2.x2p dc 0 ac 1
vpn_ota2 xloop2.xint2.xota.outnd xloop2.x2n dc 0 ac 1 180
iip_ota2 0 xloop2.x2p dc 0 ac 1
iin_ota2 0 xloop2.x2n dc 0 ac 1

* The comparators start in their decided state, which the SR latches also hold while the
* comparators precharge. Without these the decided case falls back to gmin stepping.
.nodeset v(xloop2.dp0)={vddd} v(xloop2.dp1)={vddd} v(xloop2.dp2)={vddd} v(xloop2.dp3)={vddd} v(xloop2.dp4)=0 v(xloop2.dp5)=0 v(xloop2.dp6)=0 v(xloop2.dp7)=0
+ v(xloop2.dn0)={vddd} v(xloop2.dn1)={vddd} v(xloop2.dn2)={vddd} v(xloop2.dn3)={vddd} v(xloop2.dn4)=0 v(xloop2.dn5)=0 v(xloop2.dn6)=0 v(xloop2.dn7)=0
+ v(xloop2.xquant.xp.x0_oa)=0 v(xloop2.xquant.xp.x0_ob)={vdd} v(xloop2.xquant.xp.x0_na)={vddd} v(xloop2.xquant.xp.x0_nb)=0 v(xloop2.xquant.xp.x0_qb)=0
+ v(xloop2.xquant.xp.x1_oa)=0 v(xloop2.xquant.xp.x1_ob)={vdd} v(xloop2.xquant.xp.x1_na)={vddd} v(xloop2.xquant.xp.x1_nb)=0 v(xloop2.xquant.xp.x1_qb)=0
+ v(xloop2.xquant.xp.x2_oa)=0 v(xloop2.xquant.xp.x2_ob)={vdd} v(xloop2.xquant.xp.x2_na)={vddd} v(xloop2.xquant.xp.x2_nb)=0 v(xloop2.xquant.xp.x2_qb)=0
+ v(xloop2.xquant.xp.x3_oa)=0 v(xloop2.xquant.xp.x3_ob)={vdd} v(xloop2.xquant.xp.x3_na)={vddd} v(xloop2.xquant.xp.x3_nb)=0 v(xloop2.xquant.xp.x3_qb)=0
+ v(xloop2.xquant.xp.x4_oa)={vdd} v(xloop2.xquant.xp.x4_ob)=0 v(xloop2.xquant.xp.x4_na)=0 v(xloop2.xquant.xp.x4_nb)={vddd} v(xloop2.xquant.xp.x4_qb)={vddd}
+ v(xloop2.xquant.xp.x5_oa)={vdd} v(xloop2.xquant.xp.x5_ob)=0 v(xloop2.xquant.xp.x5_na)=0 v(xloop2.xquant.xp.x5_nb)={vddd} v(xloop2.xquant.xp.x5_qb)={vddd}
+ v(xloop2.xquant.xp.x6_oa)={vdd} v(xloop2.xquant.xp.x6_ob)=0 v(xloop2.xquant.xp.x6_na)=0 v(xloop2.xquant.xp.x6_nb)={vddd} v(xloop2.xquant.xp.x6_qb)={vddd}
+ v(xloop2.xquant.xp.x7_oa)={vdd} v(xloop2.xquant.xp.x7_ob)=0 v(xloop2.xquant.xp.x7_na)=0 v(xloop2.xquant.xp.x7_nb)={vddd} v(xloop2.xquant.xp.x7_qb)={vddd}
+ v(xloop2.xquant.xn.x0_oa)=0 v(xloop2.xquant.xn.x0_ob)={vdd} v(xloop2.xquant.xn.x0_na)={vddd} v(xloop2.xquant.xn.x0_nb)=0 v(xloop2.xquant.xn.x0_qb)=0
+ v(xloop2.xquant.xn.x1_oa)=0 v(xloop2.xquant.xn.x1_ob)={vdd} v(xloop2.xquant.xn.x1_na)={vddd} v(xloop2.xquant.xn.x1_nb)=0 v(xloop2.xquant.xn.x1_qb)=0
+ v(xloop2.xquant.xn.x2_oa)=0 v(xloop2.xquant.xn.x2_ob)={vdd} v(xloop2.xquant.xn.x2_na)={vddd} v(xloop2.xquant.xn.x2_nb)=0 v(xloop2.xquant.xn.x2_qb)=0
+ v(xloop2.xquant.xn.x3_oa)=0 v(xloop2.xquant.xn.x3_ob)={vdd} v(xloop2.xquant.xn.x3_na)={vddd} v(xloop2.xquant.xn.x3_nb)=0 v(xloop2.xquant.xn.x3_qb)=0
+ v(xloop2.xquant.xn.x4_oa)={vdd} v(xloop2.xquant.xn.x4_ob)=0 v(xloop2.xquant.xn.x4_na)=0 v(xloop2.xquant.xn.x4_nb)={vddd} v(xloop2.xquant.xn.x4_qb)={vddd}
+ v(xloop2.xquant.xn.x5_oa)={vdd} v(xloop2.xquant.xn.x5_ob)=0 v(xloop2.xquant.xn.x5_na)=0 v(xloop2.xquant.xn.x5_nb)={vddd} v(xloop2.xquant.xn.x5_qb)={vddd}
+ v(xloop2.xquant.xn.x6_oa)={vdd} v(xloop2.xquant.xn.x6_ob)=0 v(xloop2.xquant.xn.x6_na)=0 v(xloop2.xquant.xn.x6_nb)={vddd} v(xloop2.xquant.xn.x6_qb)={vddd}
+ v(xloop2.xquant.xn.x7_oa)={vdd} v(xloop2.xquant.xn.x7_ob)=0 v(xloop2.xquant.xn.x7_na)=0 v(xloop2.xquant.xn.x7_nb)={vddd} v(xloop2.xquant.xn.x7_qb)={vddd}
+ v(xloop2.xquant.xp.x0_xp)={vdd} v(xloop2.xquant.xp.x0_xn)={vdd} v(xloop2.xquant.xp.x0_tail)={vdd}
+ v(xloop2.xquant.xp.x1_xp)={vdd} v(xloop2.xquant.xp.x1_xn)={vdd} v(xloop2.xquant.xp.x1_tail)={vdd}
+ v(xloop2.xquant.xp.x2_xp)=0 v(xloop2.xquant.xp.x2_xn)=0 v(xloop2.xquant.xp.x2_tail)=0
+ v(xloop2.xquant.xp.x3_xp)=0 v(xloop2.xquant.xp.x3_xn)=0 v(xloop2.xquant.xp.x3_tail)=0
+ v(xloop2.xquant.xp.x4_xp)=0 v(xloop2.xquant.xp.x4_xn)=0 v(xloop2.xquant.xp.x4_tail)=0
+ v(xloop2.xquant.xp.x5_xp)=0 v(xloop2.xquant.xp.x5_xn)=0 v(xloop2.xquant.xp.x5_tail)=0
+ v(xloop2.xquant.xp.x6_xp)=0 v(xloop2.xquant.xp.x6_xn)=0 v(xloop2.xquant.xp.x6_tail)=0
+ v(xloop2.xquant.xp.x7_xp)=0 v(xloop2.xquant.xp.x7_xn)=0 v(xloop2.xquant.xp.x7_tail)=0
+ v(xloop2.xquant.xn.x0_xp)={vdd} v(xloop2.xquant.xn.x0_xn)={vdd} v(xloop2.xquant.xn.x0_tail)={vdd}
+ v(xloop2.xquant.xn.x1_xp)={vdd} v(xloop2.xquant.xn.x1_xn)={vdd} v(xloop2.xquant.xn.x1_tail)={vdd}
+ v(xloop2.xquant.xn.x2_xp)=0 v(xloop2.xquant.xn.x2_xn)=0 v(xloop2.xquant.xn.x2_tail)=0
+ v(xloop2.xquant.xn.x3_xp)=0 v(xloop2.xquant.xn.x3_xn)=0 v(xloop2.xquant.xn.x3_tail)=0
+ v(xloop2.xquant.xn.x4_xp)=0 v(xloop2.xquant.xn.x4_xn)=0 v(xloop2.xquant.xn.x4_tail)=0
+ v(xloop2.xquant.xn.x5_xp)=0 v(xloop2.xquant.xn.x5_xn)=0 v(xloop2.xquant.xn.x5_tail)=0
+ v(xloop2.xquant.xn.x6_xp)=0 v(xloop2.xquant.xn.x6_xn)=0 v(xloop2.xquant.xn.x6_tail)=0
+ v(xloop2.xquant.xn.x7_xp)=0 v(xloop2.xquant.xn.x7_xn)=0 v(xloop2.xquant.xn.x7_tail)=0

* Bias and OTA nodes near their typical values, so that the first Newton pass converges
* in a few dozen iterations at every corner instead of falling back to gmin stepping,
* which took about 280 iterations for each operating point.
.nodeset v(xloop1.x1p)=0.6 v(xloop1.x1n)=0.6 v(xloop1.x2p)=0.6 v(xloop1.x2n)=0.6 v(xloop2.x2p)=0.6 v(xloop2.x2n)=0.6
+ v(xloop1.xint1.xota.cmc)=0.33 v(xloop1.xint2.xota.cmc)=0.33 v(xloop2.xint2.xota.cmc)=0.33
+ v(xloop1.iref)=0.53 v(xloop1.ib1)={vdd-0.55} v(xloop1.ib2)={vdd-0.54} v(xloop2.iref)=0.53 v(xloop2.ib2)={vdd-0.54}
+ v(xloop1.xint1.xota.g)={vdd-0.53} v(xloop1.xint1.xota.vbn)=0.38 v(xloop1.xint1.xota.vr)=0.33 v(xloop1.xint1.xota.tail)=0.26
+ v(xloop1.xint2.xota.g)={vdd-0.53} v(xloop1.xint2.xota.vbn)=0.39 v(xloop1.xint2.xota.vr)=0.35 v(xloop1.xint2.xota.tail)=0.19
+ v(xloop2.xint2.xota.g)={vdd-0.53} v(xloop2.xint2.xota.vbn)=0.39 v(xloop2.xint2.xota.vr)=0.35 v(xloop2.xint2.xota.tail)=0.19

* The operating point needs its first Newton pass from the nodesets above. Without it
* gmin stepping fails at slow_cold in the wide mode, so noopiter is switched off here,
* and the pass gets 200 iterations, as it has taken up to 150 at 105 C. keepopinfo keeps
* each sweep's operating point for the common-mode and latch checks.
.options method=gear reltol=1e-4 noopiter=0 itl1=200 keepopinfo acct

.control
* SWEEPS
* ac1 and ac2 in phase 2, ac3 and ac4 in phase 1 in precharge, ac5 and ac6 in phase 1
* strobed and decided
ac dec 20 1k 3g
alter @vpn_ota1[acphase] = 0
alter @iin_ota1[acphase] = 180
alter @vpn_ota2[acphase] = 0
alter @iin_ota2[acphase] = 180
ac dec 20 1k 3g
alter @vpn_ota1[acphase] = 180
alter @iin_ota1[acphase] = 0
alter @vpn_ota2[acphase] = 180
alter @iin_ota2[acphase] = 0
let on = op1.v(vddd)
alter vp1 dc = $&on
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&on
ac dec 20 1k 3g
alter @vpn_ota1[acphase] = 0
alter @iin_ota1[acphase] = 180
alter @vpn_ota2[acphase] = 0
alter @iin_ota2[acphase] = 180
ac dec 20 1k 3g
alter @vpn_ota2[acphase] = 180
alter @iin_ota2[acphase] = 0
let on = op1.v(vddd)
alter vstb dc = $&on
ac dec 20 1k 3g
alter @vpn_ota2[acphase] = 0
alter @iin_ota2[acphase] = 180
ac dec 20 1k 3g

* OPERATING POINT
* Every output and summing-node common mode must sit within 20 mV of VCM in each
* case, or the run is void. Plot op1 holds phase 2, op3 phase 1 and op5 phase 1 decided.
foreach plot op1 op3 op5
foreach node xloop1.x1 xloop1.xint1.sum xloop1.x2 xloop1.xint2.sum xloop2.x2 xloop2.xint2.sum
let cm = abs(({$plot}.v({$node}p) + {$plot}.v({$node}n))/2 - {$plot}.v(vcm))
if cm > 0.02
  echo Error: common mode of {$node}p and {$node}n in {$plot} is $&cm V from VCM
end
end
end

* Every comparator must hold its decision in op5, with its latch outputs at least 80% of
* VDDA apart, or the decided case is void.
let rail = op5.v(vdda)
foreach flash xp xn
foreach comparator 0 1 2 3 4 5 6 7
let swing = op5.v(xloop2.xquant.{$flash}.x{$comparator}_ob) - op5.v(xloop2.xquant.{$flash}.x{$comparator}_oa)
let swing = swing*(2*({$comparator} lt 4) - 1)
if swing < 0.8*rail
  echo Error: comparator {$comparator} of {$flash} is not decided in op5 with OB - OA = $&swing V
end
end
end

* LOOP GAIN

* ota1_dm_phase2
let tv = -(ac1.v(xloop1.xint1.xota.outpd) - ac1.v(xloop1.xint1.xota.outnd))/(ac1.v(xloop1.x1p) - ac1.v(xloop1.x1n))
let id = -(ac2.i(vpp_ota1) - ac2.i(vpn_ota1))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota1_dm_phase2_ugf when gain_db=0
meas ac ota1_dm_phase2_phase find phase_deg at=ota1_dm_phase2_ugf
let ota1_dm_phase2_pm = 180 + ota1_dm_phase2_phase
meas ac ota1_dm_phase2_dc_db find gain_db at=1e3
let above = real(frequency) gt ota1_dm_phase2_ugf
let ota1_dm_phase2_late_db = vecmax(gain_db*above - 200*(1 - above))
let points = length(phase_deg)
let ota1_dm_phase2_step_deg = vecmax(abs(phase_deg[1,points-1] - phase_deg[0,points-2])*(1 - above[1,points-1]))
print ota1_dm_phase2_pm

* ota1_cm_phase2
let tv = -(ac2.v(xloop1.xint1.xota.outpd) + ac2.v(xloop1.xint1.xota.outnd))/(ac2.v(xloop1.x1p) + ac2.v(xloop1.x1n))
let id = -(ac1.i(vpp_ota1) + ac1.i(vpn_ota1))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota1_cm_phase2_ugf when gain_db=0
meas ac ota1_cm_phase2_phase find phase_deg at=ota1_cm_phase2_ugf
let ota1_cm_phase2_pm = 180 + ota1_cm_phase2_phase
meas ac ota1_cm_phase2_dc_db find gain_db at=1e3
let above = real(frequency) gt ota1_cm_phase2_ugf
let ota1_cm_phase2_late_db = vecmax(gain_db*above - 200*(1 - above))
let points = length(phase_deg)
let ota1_cm_phase2_step_deg = vecmax(abs(phase_deg[1,points-1] - phase_deg[0,points-2])*(1 - above[1,points-1]))
print ota1_cm_phase2_pm

* ota2_dm_phase2
let tv = -(ac1.v(xloop2.xint2.xota.outpd) - ac1.v(xloop2.xint2.xota.outnd))/(ac1.v(xloop2.x2p) - ac1.v(xloop2.x2n))
let id = -(ac2.i(vpp_ota2) - ac2.i(vpn_ota2))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota2_dm_phase2_ugf when gain_db=0
meas ac ota2_dm_phase2_phase find phase_deg at=ota2_dm_phase2_ugf
let ota2_dm_phase2_pm = 180 + ota2_dm_phase2_phase
meas ac ota2_dm_phase2_dc_db find gain_db at=1e3
let above = real(frequency) gt ota2_dm_phase2_ugf
let ota2_dm_phase2_late_db = vecmax(gain_db*above - 200*(1 - above))
let points = length(phase_deg)
let ota2_dm_phase2_step_deg = vecmax(abs(phase_deg[1,points-1] - phase_deg[0,points-2])*(1 - above[1,points-1]))
print ota2_dm_phase2_pm

* ota2_cm_phase2
let tv = -(ac2.v(xloop2.xint2.xota.outpd) + ac2.v(xloop2.xint2.xota.outnd))/(ac2.v(xloop2.x2p) + ac2.v(xloop2.x2n))
let id = -(ac1.i(vpp_ota2) + ac1.i(vpn_ota2))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota2_cm_phase2_ugf when gain_db=0
meas ac ota2_cm_phase2_phase find phase_deg at=ota2_cm_phase2_ugf
let ota2_cm_phase2_pm = 180 + ota2_cm_phase2_phase
meas ac ota2_cm_phase2_dc_db find gain_db at=1e3
let above = real(frequency) gt ota2_cm_phase2_ugf
let ota2_cm_phase2_late_db = vecmax(gain_db*above - 200*(1 - above))
let points = length(phase_deg)
let ota2_cm_phase2_step_deg = vecmax(abs(phase_deg[1,points-1] - phase_deg[0,points-2])*(1 - above[1,points-1]))
print ota2_cm_phase2_pm

* ota1_dm_phase1
let tv = -(ac3.v(xloop1.xint1.xota.outpd) - ac3.v(xloop1.xint1.xota.outnd))/(ac3.v(xloop1.x1p) - ac3.v(xloop1.x1n))
let id = -(ac4.i(vpp_ota1) - ac4.i(vpn_ota1))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota1_dm_phase1_ugf when gain_db=0
meas ac ota1_dm_phase1_phase find phase_deg at=ota1_dm_phase1_ugf
let ota1_dm_phase1_pm = 180 + ota1_dm_phase1_phase
meas ac ota1_dm_phase1_dc_db find gain_db at=1e3
let above = real(frequency) gt ota1_dm_phase1_ugf
let ota1_dm_phase1_late_db = vecmax(gain_db*above - 200*(1 - above))
let points = length(phase_deg)
let ota1_dm_phase1_step_deg = vecmax(abs(phase_deg[1,points-1] - phase_deg[0,points-2])*(1 - above[1,points-1]))
print ota1_dm_phase1_pm

* ota1_cm_phase1
let tv = -(ac4.v(xloop1.xint1.xota.outpd) + ac4.v(xloop1.xint1.xota.outnd))/(ac4.v(xloop1.x1p) + ac4.v(xloop1.x1n))
let id = -(ac3.i(vpp_ota1) + ac3.i(vpn_ota1))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota1_cm_phase1_ugf when gain_db=0
meas ac ota1_cm_phase1_phase find phase_deg at=ota1_cm_phase1_ugf
let ota1_cm_phase1_pm = 180 + ota1_cm_phase1_phase
meas ac ota1_cm_phase1_dc_db find gain_db at=1e3
let above = real(frequency) gt ota1_cm_phase1_ugf
let ota1_cm_phase1_late_db = vecmax(gain_db*above - 200*(1 - above))
let points = length(phase_deg)
let ota1_cm_phase1_step_deg = vecmax(abs(phase_deg[1,points-1] - phase_deg[0,points-2])*(1 - above[1,points-1]))
print ota1_cm_phase1_pm

* ota2_dm_phase1
let tv = -(ac3.v(xloop2.xint2.xota.outpd) - ac3.v(xloop2.xint2.xota.outnd))/(ac3.v(xloop2.x2p) - ac3.v(xloop2.x2n))
let id = -(ac4.i(vpp_ota2) - ac4.i(vpn_ota2))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota2_dm_phase1_ugf when gain_db=0
meas ac ota2_dm_phase1_phase find phase_deg at=ota2_dm_phase1_ugf
let ota2_dm_phase1_pm = 180 + ota2_dm_phase1_phase
meas ac ota2_dm_phase1_dc_db find gain_db at=1e3
let above = real(frequency) gt ota2_dm_phase1_ugf
let ota2_dm_phase1_late_db = vecmax(gain_db*above - 200*(1 - above))
let points = length(phase_deg)
let ota2_dm_phase1_step_deg = vecmax(abs(phase_deg[1,points-1] - phase_deg[0,points-2])*(1 - above[1,points-1]))
print ota2_dm_phase1_pm

* ota2_cm_phase1
let tv = -(ac4.v(xloop2.xint2.xota.outpd) + ac4.v(xloop2.xint2.xota.outnd))/(ac4.v(xloop2.x2p) + ac4.v(xloop2.x2n))
let id = -(ac3.i(vpp_ota2) + ac3.i(vpn_ota2))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota2_cm_phase1_ugf when gain_db=0
meas ac ota2_cm_phase1_phase find phase_deg at=ota2_cm_phase1_ugf
let ota2_cm_phase1_pm = 180 + ota2_cm_phase1_phase
meas ac ota2_cm_phase1_dc_db find gain_db at=1e3
let above = real(frequency) gt ota2_cm_phase1_ugf
let ota2_cm_phase1_late_db = vecmax(gain_db*above - 200*(1 - above))
let points = length(phase_deg)
let ota2_cm_phase1_step_deg = vecmax(abs(phase_deg[1,points-1] - phase_deg[0,points-2])*(1 - above[1,points-1]))
print ota2_cm_phase1_pm

* ota2_dm_decided
let tv = -(ac5.v(xloop2.xint2.xota.outpd) - ac5.v(xloop2.xint2.xota.outnd))/(ac5.v(xloop2.x2p) - ac5.v(xloop2.x2n))
let id = -(ac6.i(vpp_ota2) - ac6.i(vpn_ota2))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota2_dm_decided_ugf when gain_db=0
meas ac ota2_dm_decided_phase find phase_deg at=ota2_dm_decided_ugf
let ota2_dm_decided_pm = 180 + ota2_dm_decided_phase
meas ac ota2_dm_decided_dc_db find gain_db at=1e3
let above = real(frequency) gt ota2_dm_decided_ugf
let ota2_dm_decided_late_db = vecmax(gain_db*above - 200*(1 - above))
let points = length(phase_deg)
let ota2_dm_decided_step_deg = vecmax(abs(phase_deg[1,points-1] - phase_deg[0,points-2])*(1 - above[1,points-1]))
print ota2_dm_decided_pm

* ota2_cm_decided
let tv = -(ac6.v(xloop2.xint2.xota.outpd) + ac6.v(xloop2.xint2.xota.outnd))/(ac6.v(xloop2.x2p) + ac6.v(xloop2.x2n))
let id = -(ac5.i(vpp_ota2) + ac5.i(vpn_ota2))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota2_cm_decided_ugf when gain_db=0
meas ac ota2_cm_decided_phase find phase_deg at=ota2_cm_decided_ugf
let ota2_cm_decided_pm = 180 + ota2_cm_decided_phase
meas ac ota2_cm_decided_dc_db find gain_db at=1e3
let above = real(frequency) gt ota2_cm_decided_ugf
let ota2_cm_decided_late_db = vecmax(gain_db*above - 200*(1 - above))
let points = length(phase_deg)
let ota2_cm_decided_step_deg = vecmax(abs(phase_deg[1,points-1] - phase_deg[0,points-2])*(1 - above[1,points-1]))
print ota2_cm_decided_pm

* SWEEP CHECKS
* Up to its crossover a loop's phase must move by less than 45 degrees from one point to
* the next, so that it unwraps without doubt, and the gain must then stay below 0 dB with
* the margin between 0 and 180 degrees. Anything else is a broken loop or a wrapped phase,
* not a margin, and voids the run. Below about 10 kHz the differential loops are set by
* leakage and move by tens of degrees between operating points that agree within reltol,
* so the low end is not checked.
foreach case ota1_dm_phase2 ota1_cm_phase2 ota2_dm_phase2 ota2_cm_phase2 ota1_dm_phase1 ota1_cm_phase1 ota2_dm_phase1 ota2_cm_phase1 ota2_dm_decided ota2_cm_decided
let step = {$case}_step_deg
let late = {$case}_late_db
let margin = {$case}_pm
if step > 45
  echo Error: {$case} has a phase step of $&step degrees below its crossover
end
if late > 0
  echo Error: {$case} crosses 0 dB again and reaches $&late dB
end
if margin <= 0 or margin >= 180
  echo Error: {$case} has $&margin degrees at its crossover
end
end

* FIGURES
compose margins values $&ota1_dm_phase2_pm $&ota1_dm_phase1_pm
let ota1_pm_deg = vecmin(margins)
compose margins values $&ota1_cm_phase2_pm $&ota1_cm_phase1_pm
let ota1_cm_pm_deg = vecmin(margins)
compose margins values $&ota2_dm_phase2_pm $&ota2_dm_phase1_pm $&ota2_dm_decided_pm
let ota2_pm_deg = vecmin(margins)
compose margins values $&ota2_cm_phase2_pm $&ota2_cm_phase1_pm $&ota2_cm_decided_pm
let ota2_cm_pm_deg = vecmin(margins)
print ota1_pm_deg ota2_pm_deg ota1_cm_pm_deg ota2_cm_pm_deg
rusage all
.endc
.end
