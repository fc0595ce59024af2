* device check, a device of a model that the check does not know

.subckt top A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP Y A VDD VDD nokit_pmos w=0.3u l=0.13u
.ends top
