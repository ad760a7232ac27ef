* other netlist
.subckt bobuf A B
R2 A B 2
.ends bobuf
