* netlist other.spice
.param A=1
