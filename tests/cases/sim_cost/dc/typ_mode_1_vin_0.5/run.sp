* a cut-down whole-circuit deck as signoff writes it
.param vdd=1.2
.param mode=1.0
.param vin=0.5
.param period={mode > 0.5 ? 1/12.288e6 : 1/3.072e6}
.param vin=0 cycles=132
.param cycles=8
.param mode=1.0
