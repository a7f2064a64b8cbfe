.subckt comp_n VIN VREF STB Q VDDA VSSA VDDD VSSD
x1 Q VDDD VSSD sg13g2_tielo
.ends

.subckt comp_p VIN VREF STB Q VDDA VSSA VDDD VSSD
x1 Q VDDD VSSD sg13g2_tielo
.ends
