* Level shifter to the doubled rail

.subckt level_shifter IN OUT OUTB VDD VDD2X VSS

* input complement
Xinv_p inb IN VDD VDD sg13_lv_pmos w=1u l=0.13u           $ drives one hv gate
Xinv_n inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* cross-coupled core
* The pull-downs see only VDD on their gates against the loads' full rail, so the loads are long and narrow.
Xpull_a nodea IN VSS VSS sg13_hv_nmos w=2.7u l=0.6u         $ wins against the load at 1.08 V and ss
Xpull_b nodeb inb VSS VSS sg13_hv_nmos w=2.7u l=0.6u
Xload_a nodea nodeb VDD2X VDD2X sg13_hv_pmos w=0.5u l=0.8u $ weak, sets the slow rising edge (1.8 ns at slow_cold)
Xload_b nodeb nodea VDD2X VDD2X sg13_hv_pmos w=0.5u l=0.8u

* output drivers
Xout_p  OUT nodea VDD2X VDD2X sg13_hv_pmos w=3.8u l=0.5u     $ about 100 fF of switch gates
Xout_n  OUT nodea VSS VSS sg13_hv_nmos w=2u l=0.6u
Xoutb_p OUTB nodeb VDD2X VDD2X sg13_hv_pmos w=3.8u l=0.5u
Xoutb_n OUTB nodeb VSS VSS sg13_hv_nmos w=2u l=0.6u

.ends level_shifter
