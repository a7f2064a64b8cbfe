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
* case is built once. The quantizer stays in its precharge state.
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

.subckt ota2_loop vdda vddd vrefp vrefn vcm mode p1 p1b p2 p2b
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
xquant x2p x2n vrefp vrefn off dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ vdda 0 vddd 0 quantizer
xw_x2p x2p 0 cparasitic C=25f
xw_x2n x2n 0 cparasitic C=25f
esp_xint2 sdcp_xint2 0 vol='v(vcm) + (v(x2n) - v(x2p))/2'
esn_xint2 sdcn_xint2 0 vol='v(vcm) + (v(x2p) - v(x2n))/2'
lsp_xint2 sdcp_xint2 xint2.sump 1T
lsn_xint2 sdcn_xint2 xint2.sumn 1T
ecm_xint2 cmdc_xint2 0 vol='v(xint2.xota.vr) + (v(x2p) + v(x2n))/2 - v(vcm)'
lcm_xint2 cmdc_xint2 xint2.xota.cmc 1T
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

* CASES
xloop1 vdda vddd vrefp vrefn vcm mode p1 p1b p2 p2b ota1_loop
xloop2 vdda vddd vrefp vrefn vcm mode p1 p1b p2 p2b ota2_loop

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

* Each comparator latch starts reset, so that the solver need not pick a side.
.nodeset v(xloop2.dp0)=0 v(xloop2.dp1)=0 v(xloop2.dp2)=0 v(xloop2.dp3)=0 v(xloop2.dp4)=0 v(xloop2.dp5)=0 v(xloop2.dp6)=0 v(xloop2.dp7)=0
+ v(xloop2.xquant.xp.x0.qb)=1 v(xloop2.xquant.xp.x1.qb)=1 v(xloop2.xquant.xp.x2.qb)=1 v(xloop2.xquant.xp.x3.qb)=1 v(xloop2.xquant.xp.x4.qb)=1 v(xloop2.xquant.xp.x5.qb)=1 v(xloop2.xquant.xp.x6.qb)=1 v(xloop2.xquant.xp.x7.qb)=1
+ v(xloop2.dn0)=0 v(xloop2.dn1)=0 v(xloop2.dn2)=0 v(xloop2.dn3)=0 v(xloop2.dn4)=0 v(xloop2.dn5)=0 v(xloop2.dn6)=0 v(xloop2.dn7)=0
+ v(xloop2.xquant.xn.x0.qb)=1 v(xloop2.xquant.xn.x1.qb)=1 v(xloop2.xquant.xn.x2.qb)=1 v(xloop2.xquant.xn.x3.qb)=1 v(xloop2.xquant.xn.x4.qb)=1 v(xloop2.xquant.xn.x5.qb)=1 v(xloop2.xquant.xn.x6.qb)=1 v(xloop2.xquant.xn.x7.qb)=1

* Bias and OTA nodes near their typical values, so that the first Newton pass converges
* in a few dozen iterations at every corner instead of falling back to gmin stepping,
* which took about 280 iterations for each operating point.
.nodeset v(xloop1.x1p)=0.6 v(xloop1.x1n)=0.6 v(xloop1.x2p)=0.6 v(xloop1.x2n)=0.6 v(xloop2.x2p)=0.6 v(xloop2.x2n)=0.6
+ v(xloop1.xint1.xota.cmc)=0.33 v(xloop1.xint2.xota.cmc)=0.33 v(xloop2.xint2.xota.cmc)=0.33
+ v(xloop1.iref)=0.53 v(xloop1.ib1)={vdd-0.55} v(xloop1.ib2)={vdd-0.54} v(xloop2.iref)=0.53 v(xloop2.ib2)={vdd-0.54}
+ v(xloop1.xint1.xota.g)={vdd-0.53} v(xloop1.xint1.xota.vbn)=0.38 v(xloop1.xint1.xota.vr)=0.33 v(xloop1.xint1.xota.tail)=0.26
+ v(xloop1.xint2.xota.g)={vdd-0.53} v(xloop1.xint2.xota.vbn)=0.39 v(xloop1.xint2.xota.vr)=0.35 v(xloop1.xint2.xota.tail)=0.19
+ v(xloop2.xint2.xota.g)={vdd-0.53} v(xloop2.xint2.xota.vbn)=0.39 v(xloop2.xint2.xota.vr)=0.35 v(xloop2.xint2.xota.tail)=0.19

* The comparator tails float in precharge, between the input and its tap or a little
* above both, and are the slowest nodes for Newton at 105 C.
.nodeset v(xloop2.xquant.xp.x0.tail)=0.52 v(xloop2.xquant.xp.x1.tail)=0.55 v(xloop2.xquant.xp.x2.tail)=0.63 v(xloop2.xquant.xp.x3.tail)=0.64
+ v(xloop2.xquant.xp.x4.tail)=0.65 v(xloop2.xquant.xp.x5.tail)=0.69 v(xloop2.xquant.xp.x6.tail)=0.73 v(xloop2.xquant.xp.x7.tail)=0.77
.nodeset v(xloop2.xquant.xn.x0.tail)=0.52 v(xloop2.xquant.xn.x1.tail)=0.55 v(xloop2.xquant.xn.x2.tail)=0.63 v(xloop2.xquant.xn.x3.tail)=0.64
+ v(xloop2.xquant.xn.x4.tail)=0.65 v(xloop2.xquant.xn.x5.tail)=0.69 v(xloop2.xquant.xn.x6.tail)=0.73 v(xloop2.xquant.xn.x7.tail)=0.77

* The operating point needs its first Newton pass from the nodesets above. Without it
* gmin stepping fails at slow_cold in the wide mode, so noopiter is switched off here,
* and the pass gets 200 iterations, as it took up to 150 at 105 C before the tails had
* nodesets. keepopinfo keeps each sweep's operating point for the common-mode checks.
.options method=gear reltol=1e-4 noopiter=0 itl1=200 keepopinfo acct

.control
* SWEEPS
* ac1 and ac2 in phase 2, ac3 and ac4 in phase 1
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

* OPERATING POINT
* Every output and summing-node common mode must sit within 20 mV of VCM in both
* phases, or the run is void. Plot op1 holds phase 2 and op3 phase 1.
foreach plot op1 op3
foreach node xloop1.x1 xloop1.xint1.sum xloop1.x2 xloop1.xint2.sum xloop2.x2 xloop2.xint2.sum
let cm = abs(({$plot}.v({$node}p) + {$plot}.v({$node}n))/2 - {$plot}.v(vcm))
if cm > 0.02
  echo Error: common mode of {$node}p and {$node}n in {$plot} is $&cm V from VCM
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
print ota2_cm_phase1_pm

* FIGURES
compose margins values $&ota1_dm_phase2_pm $&ota1_dm_phase1_pm
let ota1_pm_deg = vecmin(margins)
compose margins values $&ota1_cm_phase2_pm $&ota1_cm_phase1_pm
let ota1_cm_pm_deg = vecmin(margins)
compose margins values $&ota2_dm_phase2_pm $&ota2_dm_phase1_pm
let ota2_pm_deg = vecmin(margins)
compose margins values $&ota2_cm_phase2_pm $&ota2_cm_phase1_pm
let ota2_cm_pm_deg = vecmin(margins)
print ota1_pm_deg ota2_pm_deg ota1_cm_pm_deg ota2_cm_pm_deg
rusage all
.endc
.end
