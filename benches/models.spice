* Hand runs only: signoff drops these lines and supplies the corner's models and cells
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/comp_n.spice
.include ../build/netlist/comp_p.spice
.include ../build/netlist/flash8.spice
.include ../build/netlist/dac_unit.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
