* netlist other.spice
.param A=1 CLW=5u
