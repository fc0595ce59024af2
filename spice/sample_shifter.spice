* Level shifter for the sampling phase

* OUTB is the sample gates' PMOS off-gate. It is taken from OUT through one more inverter rather
* than from the core, so that it rises only once OUT has fallen and the input gate is open. Taken
* from the core it rose about 1 ns before OUT fell, and the PMOS channel charge reached VIN.
.subckt sample_shifter IN OUT OUTB VDD VDD2X VSS

* input complement
Xinv_p inb IN VDD VDD sg13_lv_pmos w=1u l=0.13u           $ input and core as in level_shifter
Xinv_n inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* cross-coupled core
Xpull_a nodea IN VSS VSS sg13_hv_nmos w=2.7u l=0.6u
Xpull_b nodeb inb VSS VSS sg13_hv_nmos w=2.7u l=0.6u
Xload_a nodea nodeb VDD2X VDD2X sg13_hv_pmos w=0.5u l=0.8u
Xload_b nodeb nodea VDD2X VDD2X sg13_hv_pmos w=0.5u l=0.8u

* output drivers
Xout_p  OUT nodea VDD2X VDD2X sg13_hv_pmos w=3.8u l=0.5u
Xout_n  OUT nodea VSS VSS sg13_hv_nmos w=0.4u l=0.6u     $ weak, spreads the sample gates' NMOS charge over about 3 ns
Xoutb_p OUTB OUT VDD2X VDD2X sg13_hv_pmos w=1.5u l=0.5u  $ weaker than the NMOS, so OUTB waits for a low OUT
Xoutb_n OUTB OUT VSS VSS sg13_hv_nmos w=2u l=0.6u        $ as the output NMOS of level_shifter

.ends sample_shifter
