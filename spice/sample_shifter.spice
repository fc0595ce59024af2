* Level shifter for the sampling phase

* OUTB is the sample gates' PMOS off-gate. It is taken from OUT through one more inverter rather
* than from the core, so that it rises only once OUT has fallen and the input gate is open. Taken
* from the core it rose about 1 ns before OUT fell, and the PMOS channel charge reached VIN.
.subckt sample_shifter IN OUT OUTB VDD VDD2X VSS

* core gate drives, as in level_shifter
Xinv_p inb IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xinv_n inb IN tailb VSS sg13_lv_nmos w=0.15u l=0.13u
Xtail_b tailb VDD VSS VSS sg13_lv_nmos w=0.15u l=2u
Xpre_p inc IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xpre_n inc IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xset_p ind inc VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xset_n ind inc taila VSS sg13_lv_nmos w=0.15u l=0.13u
Xtail_a taila VDD VSS VSS sg13_lv_nmos w=0.15u l=2u

* cross-coupled core, as in level_shifter
Xpull_a nodea ind VSS VSS sg13_hv_nmos w=2.7u l=0.6u
Xpull_b nodeb inb VSS VSS sg13_hv_nmos w=2.7u l=0.6u
Xload_a nodea nodeb VDD2X VDD2X sg13_hv_pmos w=0.5u l=0.8u
Xload_b nodeb nodea VDD2X VDD2X sg13_hv_pmos w=0.5u l=0.8u
Xcap_b VSS nodeb VSS VSS sg13_hv_nmos w=1.5u l=1u            $ in place of level_shifter's output gates, keeps nodeb within 0.08 V of VDD2X

* output drivers
Xout_p  OUT nodea VDD2X VDD2X sg13_hv_pmos w=3.8u l=0.5u
Xout_n  OUT nodea VSS VSS sg13_hv_nmos w=0.4u l=0.6u     $ weak, spreads the sample gates' NMOS charge over about 3 ns
Xoutb_p OUTB OUT VDD2X VDD2X sg13_hv_pmos w=1.5u l=0.5u  $ weaker than the NMOS, so OUTB waits for a low OUT
Xoutb_n OUTB OUT VSS VSS sg13_hv_nmos w=2u l=0.6u        $ as the output NMOS of level_shifter

.ends sample_shifter
