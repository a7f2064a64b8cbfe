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

* Each OTA is held static in phase 2 (integrating code 4) and in phase 1 (holding
* while int2 samples x1), one case each, with its real capacitors and loads. The
* quantizer stays in its precharge state.
*
* DC paths for the operating point only, each through 1 TH: the summing nodes to VCM
* with the outputs' differential fed back, as the charge on Cs and Cf holds them, and
* each CMFB node to the voltage that its switched capacitors settle it to.

.subckt ota1_phase2 vdda vddd vrefp vrefn vcm mode
von on 0 {vddd}
voff off 0 0
iref 0 iref 5u
xbias iref mode ib1 ib2 vdda 0 bias
vinp inp_src 0 0.6
vinn inn_src 0 0.6
rinp inp_src inp 50
rinn inn_src inn 50
xint1 inp inn x1p x1n vrefp vrefn vcm ib1 off on off on off on on off on off
+ on on on on off off off off off off off off on on on on
+ off off off off on on on on on on on on off off off off vdda 0 int1
xint2 x1p x1n x2p x2n vrefp vrefn vcm ib2 off on off on off on on off on off
+ on on on on off off off off off off off off on on on on
+ off off off off on on on on on on on on off off off off vdda 0 int2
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
.ends ota1_phase2

.subckt ota1_phase1 vdda vddd vrefp vrefn vcm mode
von on 0 {vddd}
voff off 0 0
iref 0 iref 5u
xbias iref mode ib1 ib2 vdda 0 bias
vinp inp_src 0 0.6
vinn inn_src 0 0.6
rinp inp_src inp 50
rinn inn_src inn 50
xint1 inp inn x1p x1n vrefp vrefn vcm ib1 off on on off on off off on off on
+ off off off off off off off off on on on on on on on on
+ off off off off off off off off on on on on on on on on vdda 0 int1
xint2 x1p x1n x2p x2n vrefp vrefn vcm ib2 off on on off on off off on off on
+ off off off off off off off off on on on on on on on on
+ off off off off off off off off on on on on on on on on vdda 0 int2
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
.ends ota1_phase1

.subckt ota2_phase2 vdda vddd vrefp vrefn vcm mode
von on 0 {vddd}
voff off 0 0
iref 0 iref 5u
xbias iref mode ib1 ib2 vdda 0 bias
vx1p x1p_src 0 0.6
vx1n x1n_src 0 0.6
rx1p x1p_src x1p 1k
rx1n x1n_src x1n 1k
xint2 x1p x1n x2p x2n vrefp vrefn vcm ib2 off on off on off on on off on off
+ on on on on off off off off off off off off on on on on
+ off off off off on on on on on on on on off off off off vdda 0 int2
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
.ends ota2_phase2

.subckt ota2_phase1 vdda vddd vrefp vrefn vcm mode
von on 0 {vddd}
voff off 0 0
iref 0 iref 5u
xbias iref mode ib1 ib2 vdda 0 bias
vx1p x1p_src 0 0.6
vx1n x1n_src 0 0.6
rx1p x1p_src x1p 1k
rx1n x1n_src x1n 1k
xint2 x1p x1n x2p x2n vrefp vrefn vcm ib2 off on on off on off off on off on
+ off off off off off off off off on on on on on on on on
+ off off off off off off off off on on on on on on on on vdda 0 int2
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
.ends ota2_phase1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vvcm vcm 0 0.6
vmode mode 0 {mode*vdd}

* CASES
x12 vdda vddd vrefp vrefn vcm mode ota1_phase2
x11 vdda vddd vrefp vrefn vcm mode ota1_phase1
x22 vdda vddd vrefp vrefn vcm mode ota2_phase2
x21 vdda vddd vrefp vrefn vcm mode ota2_phase1

* LOOP PROBES
* The loops are broken at each OTA's output straps, between the output devices and
* everything that the outputs drive, CMFB sense capacitors included. The voltage
* sources across the straps and the currents into the outputs are the two injections
* of the double-injection method. Their AC values are set per run below.
vpp_x12 x12.xint1.xota.outpd x12.x1p dc 0 ac 0
vpn_x12 x12.xint1.xota.outnd x12.x1n dc 0 ac 0
iip_x12 0 x12.x1p dc 0 ac 0
iin_x12 0 x12.x1n dc 0 ac 0
vpp_x11 x11.xint1.xota.outpd x11.x1p dc 0 ac 0
vpn_x11 x11.xint1.xota.outnd x11.x1n dc 0 ac 0
iip_x11 0 x11.x1p dc 0 ac 0
iin_x11 0 x11.x1n dc 0 ac 0
vpp_x22 x22.xint2.xota.outpd x22.x2p dc 0 ac 0
vpn_x22 x22.xint2.xota.outnd x22.x2n dc 0 ac 0
iip_x22 0 x22.x2p dc 0 ac 0
iin_x22 0 x22.x2n dc 0 ac 0
vpp_x21 x21.xint2.xota.outpd x21.x2p dc 0 ac 0
vpn_x21 x21.xint2.xota.outnd x21.x2n dc 0 ac 0
iip_x21 0 x21.x2p dc 0 ac 0
iin_x21 0 x21.x2n dc 0 ac 0

* Each comparator latch starts reset, so that the solver need not pick a side.
.nodeset v(x12.x1p)=0.6 v(x12.x1n)=0.6 v(x12.xint1.xota.cmc)=0.33 v(x12.x2p)=0.6 v(x12.x2n)=0.6
+ v(x12.xint2.xota.cmc)=0.33 v(x11.x1p)=0.6 v(x11.x1n)=0.6 v(x11.xint1.xota.cmc)=0.33 v(x11.x2p)=0.6
+ v(x11.x2n)=0.6 v(x11.xint2.xota.cmc)=0.33 v(x22.x2p)=0.6 v(x22.x2n)=0.6 v(x22.xint2.xota.cmc)=0.33
+ v(x22.dp0)=0 v(x22.dp1)=0 v(x22.dp2)=0 v(x22.dp3)=0 v(x22.dp4)=0
+ v(x22.dp5)=0 v(x22.dp6)=0 v(x22.dp7)=0 v(x22.xquant.xp.x0.qb)=1 v(x22.xquant.xp.x1.qb)=1
+ v(x22.xquant.xp.x2.qb)=1 v(x22.xquant.xp.x3.qb)=1 v(x22.xquant.xp.x4.qb)=1 v(x22.xquant.xp.x5.qb)=1 v(x22.xquant.xp.x6.qb)=1
+ v(x22.xquant.xp.x7.qb)=1 v(x22.dn0)=0 v(x22.dn1)=0 v(x22.dn2)=0 v(x22.dn3)=0
+ v(x22.dn4)=0 v(x22.dn5)=0 v(x22.dn6)=0 v(x22.dn7)=0 v(x22.xquant.xn.x0.qb)=1
+ v(x22.xquant.xn.x1.qb)=1 v(x22.xquant.xn.x2.qb)=1 v(x22.xquant.xn.x3.qb)=1 v(x22.xquant.xn.x4.qb)=1 v(x22.xquant.xn.x5.qb)=1
+ v(x22.xquant.xn.x6.qb)=1 v(x22.xquant.xn.x7.qb)=1 v(x21.x2p)=0.6 v(x21.x2n)=0.6 v(x21.xint2.xota.cmc)=0.33
+ v(x21.dp0)=0 v(x21.dp1)=0 v(x21.dp2)=0 v(x21.dp3)=0 v(x21.dp4)=0
+ v(x21.dp5)=0 v(x21.dp6)=0 v(x21.dp7)=0 v(x21.xquant.xp.x0.qb)=1 v(x21.xquant.xp.x1.qb)=1
+ v(x21.xquant.xp.x2.qb)=1 v(x21.xquant.xp.x3.qb)=1 v(x21.xquant.xp.x4.qb)=1 v(x21.xquant.xp.x5.qb)=1 v(x21.xquant.xp.x6.qb)=1
+ v(x21.xquant.xp.x7.qb)=1 v(x21.dn0)=0 v(x21.dn1)=0 v(x21.dn2)=0 v(x21.dn3)=0
+ v(x21.dn4)=0 v(x21.dn5)=0 v(x21.dn6)=0 v(x21.dn7)=0 v(x21.xquant.xn.x0.qb)=1
+ v(x21.xquant.xn.x1.qb)=1 v(x21.xquant.xn.x2.qb)=1 v(x21.xquant.xn.x3.qb)=1 v(x21.xquant.xn.x4.qb)=1 v(x21.xquant.xn.x5.qb)=1
+ v(x21.xquant.xn.x6.qb)=1 v(x21.xquant.xn.x7.qb)=1

* The operating point needs its first Newton pass from the nodesets above. Without it
* gmin stepping fails at slow_cold in the wide mode, so noopiter is switched off here.
.options method=gear reltol=1e-4 noopiter=0 acct

.control
* OPERATING POINT
* Every output and summing-node common mode must sit within 20 mV of VCM, or the
* run is void.
op
let cm = abs((v(x12.x1p) + v(x12.x1n))/2 - v(vcm))
if cm > 0.02
  echo Error: output common mode of x12.xint1 is $&cm V from VCM
end
let cm = abs((v(x12.xint1.sump) + v(x12.xint1.sumn))/2 - v(vcm))
if cm > 0.02
  echo Error: input common mode of x12.xint1 is $&cm V from VCM
end
let cm = abs((v(x12.x2p) + v(x12.x2n))/2 - v(vcm))
if cm > 0.02
  echo Error: output common mode of x12.xint2 is $&cm V from VCM
end
let cm = abs((v(x12.xint2.sump) + v(x12.xint2.sumn))/2 - v(vcm))
if cm > 0.02
  echo Error: input common mode of x12.xint2 is $&cm V from VCM
end
let cm = abs((v(x11.x1p) + v(x11.x1n))/2 - v(vcm))
if cm > 0.02
  echo Error: output common mode of x11.xint1 is $&cm V from VCM
end
let cm = abs((v(x11.xint1.sump) + v(x11.xint1.sumn))/2 - v(vcm))
if cm > 0.02
  echo Error: input common mode of x11.xint1 is $&cm V from VCM
end
let cm = abs((v(x11.x2p) + v(x11.x2n))/2 - v(vcm))
if cm > 0.02
  echo Error: output common mode of x11.xint2 is $&cm V from VCM
end
let cm = abs((v(x11.xint2.sump) + v(x11.xint2.sumn))/2 - v(vcm))
if cm > 0.02
  echo Error: input common mode of x11.xint2 is $&cm V from VCM
end
let cm = abs((v(x22.x2p) + v(x22.x2n))/2 - v(vcm))
if cm > 0.02
  echo Error: output common mode of x22.xint2 is $&cm V from VCM
end
let cm = abs((v(x22.xint2.sump) + v(x22.xint2.sumn))/2 - v(vcm))
if cm > 0.02
  echo Error: input common mode of x22.xint2 is $&cm V from VCM
end
let cm = abs((v(x21.x2p) + v(x21.x2n))/2 - v(vcm))
if cm > 0.02
  echo Error: output common mode of x21.xint2 is $&cm V from VCM
end
let cm = abs((v(x21.xint2.sump) + v(x21.xint2.sumn))/2 - v(vcm))
if cm > 0.02
  echo Error: input common mode of x21.xint2 is $&cm V from VCM
end

* INJECTIONS
* ac1 and ac2 are the differential voltage and current runs, ac3 and ac4 the common-mode ones.
alter @vpp_x12[acmag] = 1
alter @vpn_x12[acmag] = 1
alter @vpn_x12[acphase] = 180
alter @iip_x12[acmag] = 0
alter @iin_x12[acmag] = 0
alter @iin_x12[acphase] = 180
alter @vpp_x11[acmag] = 1
alter @vpn_x11[acmag] = 1
alter @vpn_x11[acphase] = 180
alter @iip_x11[acmag] = 0
alter @iin_x11[acmag] = 0
alter @iin_x11[acphase] = 180
alter @vpp_x22[acmag] = 1
alter @vpn_x22[acmag] = 1
alter @vpn_x22[acphase] = 180
alter @iip_x22[acmag] = 0
alter @iin_x22[acmag] = 0
alter @iin_x22[acphase] = 180
alter @vpp_x21[acmag] = 1
alter @vpn_x21[acmag] = 1
alter @vpn_x21[acphase] = 180
alter @iip_x21[acmag] = 0
alter @iin_x21[acmag] = 0
alter @iin_x21[acphase] = 180
ac dec 20 1k 3g
alter @vpp_x12[acmag] = 0
alter @vpn_x12[acmag] = 0
alter @vpn_x12[acphase] = 180
alter @iip_x12[acmag] = 1
alter @iin_x12[acmag] = 1
alter @iin_x12[acphase] = 180
alter @vpp_x11[acmag] = 0
alter @vpn_x11[acmag] = 0
alter @vpn_x11[acphase] = 180
alter @iip_x11[acmag] = 1
alter @iin_x11[acmag] = 1
alter @iin_x11[acphase] = 180
alter @vpp_x22[acmag] = 0
alter @vpn_x22[acmag] = 0
alter @vpn_x22[acphase] = 180
alter @iip_x22[acmag] = 1
alter @iin_x22[acmag] = 1
alter @iin_x22[acphase] = 180
alter @vpp_x21[acmag] = 0
alter @vpn_x21[acmag] = 0
alter @vpn_x21[acphase] = 180
alter @iip_x21[acmag] = 1
alter @iin_x21[acmag] = 1
alter @iin_x21[acphase] = 180
ac dec 20 1k 3g
alter @vpp_x12[acmag] = 1
alter @vpn_x12[acmag] = 1
alter @vpn_x12[acphase] = 0
alter @iip_x12[acmag] = 0
alter @iin_x12[acmag] = 0
alter @iin_x12[acphase] = 0
alter @vpp_x11[acmag] = 1
alter @vpn_x11[acmag] = 1
alter @vpn_x11[acphase] = 0
alter @iip_x11[acmag] = 0
alter @iin_x11[acmag] = 0
alter @iin_x11[acphase] = 0
alter @vpp_x22[acmag] = 1
alter @vpn_x22[acmag] = 1
alter @vpn_x22[acphase] = 0
alter @iip_x22[acmag] = 0
alter @iin_x22[acmag] = 0
alter @iin_x22[acphase] = 0
alter @vpp_x21[acmag] = 1
alter @vpn_x21[acmag] = 1
alter @vpn_x21[acphase] = 0
alter @iip_x21[acmag] = 0
alter @iin_x21[acmag] = 0
alter @iin_x21[acphase] = 0
ac dec 20 1k 3g
alter @vpp_x12[acmag] = 0
alter @vpn_x12[acmag] = 0
alter @vpn_x12[acphase] = 0
alter @iip_x12[acmag] = 1
alter @iin_x12[acmag] = 1
alter @iin_x12[acphase] = 0
alter @vpp_x11[acmag] = 0
alter @vpn_x11[acmag] = 0
alter @vpn_x11[acphase] = 0
alter @iip_x11[acmag] = 1
alter @iin_x11[acmag] = 1
alter @iin_x11[acphase] = 0
alter @vpp_x22[acmag] = 0
alter @vpn_x22[acmag] = 0
alter @vpn_x22[acphase] = 0
alter @iip_x22[acmag] = 1
alter @iin_x22[acmag] = 1
alter @iin_x22[acphase] = 0
alter @vpp_x21[acmag] = 0
alter @vpn_x21[acmag] = 0
alter @vpn_x21[acphase] = 0
alter @iip_x21[acmag] = 1
alter @iin_x21[acmag] = 1
alter @iin_x21[acphase] = 0
ac dec 20 1k 3g

* LOOP GAIN

* ota1_dm_phase2
let tv = -(ac1.v(x12.xint1.xota.outpd) - ac1.v(x12.xint1.xota.outnd))/(ac1.v(x12.x1p) - ac1.v(x12.x1n))
let id = -(ac2.i(vpp_x12) - ac2.i(vpn_x12))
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
let tv = -(ac3.v(x12.xint1.xota.outpd) + ac3.v(x12.xint1.xota.outnd))/(ac3.v(x12.x1p) + ac3.v(x12.x1n))
let id = -(ac4.i(vpp_x12) + ac4.i(vpn_x12))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota1_cm_phase2_ugf when gain_db=0
meas ac ota1_cm_phase2_phase find phase_deg at=ota1_cm_phase2_ugf
let ota1_cm_phase2_pm = 180 + ota1_cm_phase2_phase
meas ac ota1_cm_phase2_dc_db find gain_db at=1e3
print ota1_cm_phase2_pm

* ota1_dm_phase1
let tv = -(ac1.v(x11.xint1.xota.outpd) - ac1.v(x11.xint1.xota.outnd))/(ac1.v(x11.x1p) - ac1.v(x11.x1n))
let id = -(ac2.i(vpp_x11) - ac2.i(vpn_x11))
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
let tv = -(ac3.v(x11.xint1.xota.outpd) + ac3.v(x11.xint1.xota.outnd))/(ac3.v(x11.x1p) + ac3.v(x11.x1n))
let id = -(ac4.i(vpp_x11) + ac4.i(vpn_x11))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota1_cm_phase1_ugf when gain_db=0
meas ac ota1_cm_phase1_phase find phase_deg at=ota1_cm_phase1_ugf
let ota1_cm_phase1_pm = 180 + ota1_cm_phase1_phase
meas ac ota1_cm_phase1_dc_db find gain_db at=1e3
print ota1_cm_phase1_pm

* ota2_dm_phase2
let tv = -(ac1.v(x22.xint2.xota.outpd) - ac1.v(x22.xint2.xota.outnd))/(ac1.v(x22.x2p) - ac1.v(x22.x2n))
let id = -(ac2.i(vpp_x22) - ac2.i(vpn_x22))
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
let tv = -(ac3.v(x22.xint2.xota.outpd) + ac3.v(x22.xint2.xota.outnd))/(ac3.v(x22.x2p) + ac3.v(x22.x2n))
let id = -(ac4.i(vpp_x22) + ac4.i(vpn_x22))
let ti = id/(2 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
meas ac ota2_cm_phase2_ugf when gain_db=0
meas ac ota2_cm_phase2_phase find phase_deg at=ota2_cm_phase2_ugf
let ota2_cm_phase2_pm = 180 + ota2_cm_phase2_phase
meas ac ota2_cm_phase2_dc_db find gain_db at=1e3
print ota2_cm_phase2_pm

* ota2_dm_phase1
let tv = -(ac1.v(x21.xint2.xota.outpd) - ac1.v(x21.xint2.xota.outnd))/(ac1.v(x21.x2p) - ac1.v(x21.x2n))
let id = -(ac2.i(vpp_x21) - ac2.i(vpn_x21))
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
let tv = -(ac3.v(x21.xint2.xota.outpd) + ac3.v(x21.xint2.xota.outnd))/(ac3.v(x21.x2p) + ac3.v(x21.x2n))
let id = -(ac4.i(vpp_x21) + ac4.i(vpn_x21))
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
