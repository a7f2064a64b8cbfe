* a cut-down whole-circuit deck as signoff writes it
.param mode=0.0
.param cycles=164
