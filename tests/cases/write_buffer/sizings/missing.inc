* netlist absent.spice
.param A=1
