* default netlist
.subckt bobuf A B
R1 A B 1
.ends bobuf
