bias mirror outputs at the OTA reference voltage
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/bias.spice
.param vdd=1.2 vddd=1.2 mode=1
.options method=gear reltol=1e-4

vdda vdda 0 {vdd}
vmode mode 0 {mode*vddd}
iref vdda iref 5u

* The OTA's diode-connected PMOS holds each output near VDDA - 0.6 V.
vout1 out1 0 {vdd - 0.6}
vout2 out2 0 {vdd - 0.6}
vsense1 out1 ib1 0
vsense2 out2 ib2 0

xdut iref mode ib1 ib2 vdda_block 0 bias
vblock vdda vdda_block 0

.control
op
let ib1_ua = i(vsense1) * 1e6
let ib2_ua = i(vsense2) * 1e6
* In the core the outputs sink their current from VDDA through the OTA reference
* diodes, so it counts as the block's own.
let idd_ua = (i(vblock) + i(vsense1) + i(vsense2)) * 1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
