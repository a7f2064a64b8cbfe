in-band input-referred noise of the first integrator, an estimate from .noise
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ota.spice
.include ../build/netlist/dac_unit.spice
.include ../build/netlist/bias.spice
.include ../cells/integrator.spice

.param vdd=1.2 vddd=1.2 mode=1
.param fs={mode > 0.5 ? 12.288meg : 3.072meg}
.param osr=64

* ngspice has no periodic noise analysis, so this is an estimate. Each phase of the
* first integrator is held static and its noise integrated over 10 Hz to 10 GHz.
* That total is sampled once a cycle and folds flat into 0 to fs/2, so 1/osr of it
* lands in band. Phase 1 leaves the switch noise on the sampling capacitors (kT/C),
* read here as the charge they hold, in volts at the input. Phase 2 adds the
* reference switches, the summing-node switches and the OTA, read at x1 and divided
* by Cs/Cf = 1/2. The OTA's flicker noise is not sampled away: below the band edge
* the OTA noise reaches the input as its own input noise, which is x1 times
* Cf/(Cf + Cs) = 2/3 here, and is added as it stands. int2 is first-order shaped and
* left out. The bench sources are noiseless.
*
* Two checks are printed with it: phase 1 against 2kT/Cs, which only the switches can
* supply, and the phase 2 density at 1 kHz, which is the OTA's flicker noise.

.subckt int1_phase1 vdda vddd vrefp vrefn vcm inp inn mode q
von on 0 {vddd}
voff off 0 0
iref 0 iref 5u
xbias iref mode ib1 ib2 vdda 0 bias
rinp inp inp_int 50 noisy=0
rinn inn inn_int 50 noisy=0
xint1 inp_int inn_int x1p x1n vrefp vrefn vcm ib1 off on on off on off off on off on
+ off off off off off off off off on on on on on on on on
+ off off off off off off off off on on on on on on on on vdda 0 int1
xw_x1p x1p 0 cparasitic C=15f
xw_x1n x1n 0 cparasitic C=15f
xload_p x1p 0 cparasitic C=0.4p
xload_n x1n 0 cparasitic C=0.4p
esp_xint1 sdcp_xint1 0 vol='v(vcm) + (v(x1n) - v(x1p))/2'
esn_xint1 sdcn_xint1 0 vol='v(vcm) + (v(x1p) - v(x1n))/2'
lsp_xint1 sdcp_xint1 xint1.sump 1T
lsn_xint1 sdcn_xint1 xint1.sumn 1T
ecm_xint1 cmdc_xint1 0 vol='v(xint1.xota.vr) + (v(x1p) + v(x1n))/2 - v(vcm)'
lcm_xint1 cmdc_xint1 xint1.xota.cmc 1T
* sampled charge of the array, as a differential input voltage
eq q 0 vol='(v(xint1.xu0.botp) + v(xint1.xu1.botp) + v(xint1.xu2.botp) + v(xint1.xu3.botp) + v(xint1.xu4.botp) + v(xint1.xu5.botp) + v(xint1.xu6.botp) + v(xint1.xu7.botp))/8 - v(xint1.topp)
+ - (v(xint1.xu0.botn) + v(xint1.xu1.botn) + v(xint1.xu2.botn) + v(xint1.xu3.botn) + v(xint1.xu4.botn) + v(xint1.xu5.botn) + v(xint1.xu6.botn) + v(xint1.xu7.botn))/8 + v(xint1.topn)'
.ends int1_phase1

.subckt int1_phase2 vdda vddd vrefp vrefn vcm inp inn mode q
von on 0 {vddd}
voff off 0 0
iref 0 iref 5u
xbias iref mode ib1 ib2 vdda 0 bias
rinp inp inp_int 50 noisy=0
rinn inn inn_int 50 noisy=0
xint1 inp_int inn_int x1p x1n vrefp vrefn vcm ib1 off on off on off on on off on off
+ on on on on off off off off off off off off on on on on
+ off off off off on on on on on on on on off off off off vdda 0 int1
xw_x1p x1p 0 cparasitic C=15f
xw_x1n x1n 0 cparasitic C=15f
xload_p x1p 0 cparasitic C=0.4p
xload_n x1n 0 cparasitic C=0.4p
esp_xint1 sdcp_xint1 0 vol='v(vcm) + (v(x1n) - v(x1p))/2'
esn_xint1 sdcn_xint1 0 vol='v(vcm) + (v(x1p) - v(x1n))/2'
lsp_xint1 sdcp_xint1 xint1.sump 1T
lsn_xint1 sdcn_xint1 xint1.sumn 1T
ecm_xint1 cmdc_xint1 0 vol='v(xint1.xota.vr) + (v(x1p) + v(x1n))/2 - v(vcm)'
lcm_xint1 cmdc_xint1 xint1.xota.cmc 1T
* x1, differential
eq q 0 vol='v(x1p) - v(x1n)'
.ends int1_phase2

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vvcm vcm 0 0.6
vmode mode 0 {mode*vdd}
vinp inp 0 0.6 ac 1
vinn inn 0 0.6
vfs fs 0 {fs}
vosr osr 0 {osr}
btemp kelvin 0 v=temper+273.15

xphase1 vdda vddd vrefp vrefn vcm inp inn mode q1 int1_phase1
xphase2 vdda vddd vrefp vrefn vcm inp inn mode q2 int1_phase2

.nodeset v(xphase1.x1p)=0.6 v(xphase1.x1n)=0.6 v(xphase1.xint1.sump)=0.6 v(xphase1.xint1.sumn)=0.6
+ v(xphase1.xint1.xota.cmc)=0.33 v(xphase2.x1p)=0.6 v(xphase2.x1n)=0.6 v(xphase2.xint1.sump)=0.6
+ v(xphase2.xint1.sumn)=0.6 v(xphase2.xint1.xota.cmc)=0.33

.options method=gear reltol=1e-4

.control
op
let band = v(fs)/(2*v(osr))
let osr = v(osr)
let kelvin = v(kelvin)
set band = "$&band"
set osr = "$&osr"
set kelvin = "$&kelvin"

* PHASE 1, SAMPLED
noise v(q1) vinp dec 20 10 10g
let phase1 = onoise_total
set phase1 = "$&phase1"

* PHASE 2, SAMPLED
noise v(q2) vinp dec 20 10 10g
let phase2 = onoise_total
set phase2 = "$&phase2"
setplot previous
let density = onoise_spectrum[40]
set density = "$&density"

* PHASE 2, BELOW THE BAND EDGE
noise v(q2) vinp dec 20 10 $band
let phase2_band = onoise_total

* ESTIMATE
* ngspice integrates the noise in V rms. Index 40 of the spectrum is 1 kHz.
let sampled1 = $phase1^2/$osr
let sampled2 = ($phase2/0.5)^2/$osr
let direct2 = (phase2_band*2/3)^2
let phase1_uvrms = 1e6*sqrt(sampled1)
let phase2_uvrms = 1e6*sqrt(sampled2)
let flicker_uvrms = 1e6*sqrt(direct2)
let ktc_ratio = $phase1/sqrt(2*1.380649e-23*$kelvin/2.4e-12)
let ota_1khz_nv = 1e9*$density*2/3
print phase1_uvrms phase2_uvrms flicker_uvrms ktc_ratio ota_1khz_nv
let inband_uvrms = 1e6*sqrt(sampled1 + sampled2 + direct2)
print inband_uvrms
.endc
.end
