# ota: CMFB reference

## Symptom

With VBN on the CMFB refresh capacitors the outputs sat 17 to 31 mV below VCM across corners and modes, against the 20 mV that the stability bench allows. An earlier cut with mirror devices of 2u and 20u at the same length ran the tail and sinks 60% above their ratio.

## Cause

A switched-capacitor CMFB has no gain. Any difference between its reference and the gate voltage that balances the output stage appears in full at the outputs. The reference diode runs at 0.35 V drain voltage while the sinks sit at 0.6 V, and a plain replica PMOS sees 0.85 V against 0.6 V in the output stage, so channel-length modulation sets the error. The 60% came from the narrow-width effect of the 2u devices.

## Fix

Every mirror is built from one unit finger (4u/1u NMOS, 4u/0.5u PMOS, scaled together by width_scale). A replica of one sixth of an output stage (MR5, MR7, MR7C) makes the reference VR, and its diode MR7C is 1.5 units wide to centre the error. With an ideal DC model of the CMFB the outputs stayed within -2.5 to +13.5 mV of VCM over tt, ss and ff, -40 and 105 C and both modes. The stability bench checks the real operating point at each run.
