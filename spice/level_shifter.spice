* Level shifter to the doubled rail

.subckt level_shifter IN OUT OUTB VDD VDD2X VSS

* core gate drives, fast rise and slow fall
* Each pull-down turns on fast and off over about 1 ns. Turned off by a sharp edge, it put its
* channel charge on its own drain before the load could lift it, and the node went 0.25 V below
* VSS (0.5 V in sample_shifter). The long device in each tail is always on, so no channel of a
* switching gate is long enough to kick its output.
Xinv_p inb IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u         $ turns pull_b on
Xinv_n inb IN tailb VSS sg13_lv_nmos w=0.15u l=0.13u     $ small, so its channel charge barely moves tailb
Xtail_b tailb VDD VSS VSS sg13_lv_nmos w=0.15u l=2u       $ sets the slow fall, 0.07 V of undershoot left at slow_cold
Xpre_p inc IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u         $ complement for the set side
Xpre_n inc IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xset_p ind inc VDD VDD sg13_lv_pmos w=0.5u l=0.13u        $ turns pull_a on
Xset_n ind inc taila VSS sg13_lv_nmos w=0.15u l=0.13u
Xtail_a taila VDD VSS VSS sg13_lv_nmos w=0.15u l=2u

* cross-coupled core
* The pull-downs see only VDD on their gates against the loads' full rail, so the loads are long and narrow.
Xpull_a nodea ind VSS VSS sg13_hv_nmos w=2.7u l=0.6u        $ wins against the load at 1.08 V and ss
Xpull_b nodeb inb VSS VSS sg13_hv_nmos w=2.7u l=0.6u
Xload_a nodea nodeb VDD2X VDD2X sg13_hv_pmos w=0.5u l=0.8u $ weak, sets the slow rising edge (1.8 ns at slow_cold)
Xload_b nodeb nodea VDD2X VDD2X sg13_hv_pmos w=0.5u l=0.8u

* output drivers
Xout_p  OUT nodea VDD2X VDD2X sg13_hv_pmos w=3.8u l=0.5u     $ about 100 fF of switch gates
Xout_n  OUT nodea VSS VSS sg13_hv_nmos w=2u l=0.6u
Xoutb_p OUTB nodeb VDD2X VDD2X sg13_hv_pmos w=3.8u l=0.5u
Xoutb_n OUTB nodeb VSS VSS sg13_hv_nmos w=2u l=0.6u

.ends level_shifter
