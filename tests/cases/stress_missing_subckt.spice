* device check, an instance of a subcircuit that is not defined

.subckt top A Y VDD VSS
X1 A MID VDD VSS inv
X2 MID Y VDD VSS inv
.ends top
