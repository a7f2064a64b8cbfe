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
.param cs1=2.4p cf1=4.8p
.param phase=1

* ngspice has no periodic noise analysis, so this is an estimate. The first
* integrator is held static in each phase and the spectra of every device are
* written for scripts/noise_post.py, which refers them to the input. Phase 1 and
* phase 2 are read across the sampling array, which is the charge that Cs1 keeps
* or takes away. For the OTA's own sources that is beta times the noise at x1, and
* below the band edge it is the OTA's input noise itself. Phase 2 is also read at
* x1, where a current into the summing node shows as i/(j w Cf). int2 is
* first-order shaped and left out. The bench sources are noiseless.

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vvcm vcm 0 0.6
vmode mode 0 {mode*vdd}
vinp inp 0 0.6 ac 1
vinn inn 0 0.6
iref 0 iref 5u
rinp inp inp_int 50 noisy=0
rinn inn inn_int 50 noisy=0

* SWITCH GATES
* Static levels of each phase. The DAC holds code 4, units 0 to 3 high and 4 to 7 low.
vrst rst 0 0
vrstb rstb 0 {vddd}
vp1 p1 0 {phase == 1 ? vddd : 0}
vp1b p1b 0 {phase == 1 ? 0 : vddd}
vp1a p1a 0 {phase == 1 ? vddd : 0}
vp1ab p1ab 0 {phase == 1 ? 0 : vddd}
vp2 p2 0 {phase == 2 ? vddd : 0}
vp2b p2b 0 {phase == 2 ? 0 : vddd}
vp2a p2a 0 {phase == 2 ? vddd : 0}
vp2ab p2ab 0 {phase == 2 ? 0 : vddd}
vhi hi 0 {phase == 2 ? vddd : 0}
vhib hib 0 {phase == 2 ? 0 : vddd}
vlo lo 0 {phase == 2 ? vddd : 0}
vlob lob 0 {phase == 2 ? 0 : vddd}
voff off 0 0
von on 0 {vddd}

* DEVICES UNDER TEST
xbias iref mode ib1 ib2 vdda 0 bias
xint1 inp_int inn_int x1p x1n vrefp vrefn vcm ib1 rst rstb p1 p1b p1a p1ab p2 p2b p2a p2ab
+ hi hi hi hi off off off off hib hib hib hib on on on on
+ off off off off lo lo lo lo on on on on lob lob lob lob vdda 0 int1
xw_x1p x1p 0 cparasitic C=15f
xw_x1n x1n 0 cparasitic C=15f
xload_p x1p 0 cparasitic C=0.4p
xload_n x1n 0 cparasitic C=0.4p

* DC PATHS
* The summing nodes and the CMFB node float in both phases. These paths set their
* operating point and are open above a few microhertz.
esp sdcp 0 vol='v(vcm) + (v(x1n) - v(x1p))/2'
esn sdcn 0 vol='v(vcm) + (v(x1p) - v(x1n))/2'
lsp sdcp xint1.sump 1T
lsn sdcn xint1.sumn 1T
ecm cmdc 0 vol='v(xint1.xota.vr) + (v(x1p) + v(x1n))/2 - v(vcm)'
lcm cmdc xint1.xota.cmc 1T

* PROBES
* voltage across the sampling array, differential, in volts at the input
eq q 0 vol='(v(xint1.xu0.botp) + v(xint1.xu1.botp) + v(xint1.xu2.botp) + v(xint1.xu3.botp) + v(xint1.xu4.botp) + v(xint1.xu5.botp) + v(xint1.xu6.botp) + v(xint1.xu7.botp))/8 - v(xint1.topp)
+ - (v(xint1.xu0.botn) + v(xint1.xu1.botn) + v(xint1.xu2.botn) + v(xint1.xu3.botn) + v(xint1.xu4.botn) + v(xint1.xu5.botn) + v(xint1.xu6.botn) + v(xint1.xu7.botn))/8 + v(xint1.topn)'
vfs fs 0 {fs}
vosr osr 0 {osr}
vcs1 cs1 0 {cs1}
vcf1 cf1 0 {cf1}
btemp kelvin 0 v=temper+273.15

.nodeset v(x1p)=0.6 v(x1n)=0.6 v(xint1.sump)=0.6 v(xint1.sumn)=0.6 v(xint1.xota.cmc)=0.33

.options method=gear reltol=1e-4

.control
set filetype=binary

* PHASE 1
op
let cm = abs((v(x1p) + v(x1n))/2 - v(vcm))
if cm > 0.02
  echo Error: phase 1 output common mode is $&cm V from VCM
end
let fs_hz = v(fs)
let osr = v(osr)
let cs1_f = v(cs1)
let cf1_f = v(cf1)
let kelvin = v(kelvin)
echo "fs_hz $&fs_hz" > noise_setup.txt
echo "osr $&osr" >> noise_setup.txt
echo "cs1_f $&cs1_f" >> noise_setup.txt
echo "cf1_f $&cf1_f" >> noise_setup.txt
echo "kelvin $&kelvin" >> noise_setup.txt
noise v(q) vinp dec 20 10 10g 1
setplot previous
write noise_phase1_q.raw

* PHASE 2
alterparam phase=2
reset
op
let cm = abs((v(x1p) + v(x1n))/2 - v(vcm))
if cm > 0.02
  echo Error: phase 2 output common mode is $&cm V from VCM
end
noise v(q) vinp dec 20 10 10g 1
setplot previous
write noise_phase2_q.raw
noise v(x1p, x1n) vinp dec 20 10 10g 1
setplot previous
write noise_phase2_x1.raw
.endc
.end
