* Charge pump doubler

.subckt charge_pump CLK VDD2X VDD VSS

* clock phases
* Phase B is delayed by an RC on its driver input so that both phases switch together. A phase
* that rises ahead of the other lifts its flying node while the other output switch still blocks,
* and kicks the other bottom plate past its supply through the switch gates.
Xpre_p  clkb CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u        $ scaled with the driver, so the CLK edge lifts clkb little
Xpre_n  clkb CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdrva_p pha clkb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2     $ rises in a few ns on 3 pF, slow enough for the well to follow
Xdrva_n pha clkb VSS VSS sg13_lv_nmos w=1u l=0.13u
Xdrvb_p phb clkd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2     $ same strength as phase A
Xdrvb_n phb clkd VSS VSS sg13_lv_nmos w=1u l=0.13u
Xdelay  CLK clkd VSS rppd w=0.5u l=20u                      $ about 10 kOhm, the phase-A inverter delay at fast_hot

* flying capacitors, bottom plate on the clock side
* The Metal5 bottom plate carries most of the substrate capacitance, so it goes on the driven node,
* where it costs only driver power and does not attenuate the boosted node.
Xfly_a flya pha cap_cmim w=45u l=45u                        $ 3 pF, keeps droop under 15 mV at slow_cold
Xfly_b flyb phb cap_cmim w=45u l=45u
Xbot_a pha VSS cparasitic c=18f                             $ Metal5 plate to substrate, 7 aF/um2 plus edge
Xbot_b phb VSS cparasitic c=18f

* recharge switches
Xrec_a VDD flyb flya VSS sg13_hv_nmos w=4.5u l=0.6u ng=2     $ near threshold at the end of recharge, width for slow_cold
Xrec_b VDD flya flyb VSS sg13_hv_nmos w=4.5u l=0.6u ng=2

* output switches
Xout_a VDD2X flyb flya well sg13_hv_pmos w=5u l=0.5u ng=2  $ transfer within a few ns of each clock edge
Xout_b VDD2X flya flyb well sg13_hv_pmos w=5u l=0.5u ng=2

* shared output well
* Until the rail is up, every clock edge lifts a flying node far above it, and a well on the rail
* would forward-bias the output drains. The well follows whichever flying node is high instead,
* which is at or above the rail while it transfers. While VDD ramps below the hv thresholds
* neither switch conducts, so a capacitor to VDD lifts the well with the supply.
Xwell_a well flyb flya well sg13_hv_pmos w=2u l=0.5u
Xwell_b well flya flyb well sg13_hv_pmos w=2u l=0.5u
Xwell_vdd well VDD cap_cmim w=4u l=4u                       $ about 27 fF
Xwell well VSS cparasitic c=10f                             $ n-well to substrate

* flying node precharge
* Precharge each flying node to a threshold below VDD, because the recharge switches get no
* gate drive until the other flying node is boosted. Without it the first cycles pull the
* flying nodes below VSS. Both devices are off once the pump runs.
Xchg_a VDD VDD flya VSS sg13_hv_nmos w=1u l=0.6u
Xchg_b VDD VDD flyb VSS sg13_hv_nmos w=1u l=0.6u

* reservoir
Xres_1 VDD2X VSS cap_cmim w=37u l=37u                       $ four 2 pF plates, 8.2 pF over the switch rows
Xres_2 VDD2X VSS cap_cmim w=37u l=37u
Xres_3 VDD2X VSS cap_cmim w=37u l=37u
Xres_4 VDD2X VSS cap_cmim w=37u l=37u

* gate capacitance under the reservoir, hv NMOS in inversion
Xmos_1 VSS VDD2X VSS VSS sg13_hv_nmos w=20u l=10u ng=2      $ 0.9 pF each, 7.9 pF in all, keeps dips under 25 mV
Xmos_2 VSS VDD2X VSS VSS sg13_hv_nmos w=20u l=10u ng=2
Xmos_3 VSS VDD2X VSS VSS sg13_hv_nmos w=20u l=10u ng=2
Xmos_4 VSS VDD2X VSS VSS sg13_hv_nmos w=20u l=10u ng=2
Xmos_5 VSS VDD2X VSS VSS sg13_hv_nmos w=20u l=10u ng=2
Xmos_6 VSS VDD2X VSS VSS sg13_hv_nmos w=20u l=10u ng=2
Xmos_7 VSS VDD2X VSS VSS sg13_hv_nmos w=20u l=10u ng=2
Xmos_8 VSS VDD2X VSS VSS sg13_hv_nmos w=20u l=10u ng=2
Xmos_9 VSS VDD2X VSS VSS sg13_hv_nmos w=20u l=10u ng=2

* estimated wire loads
Xwire_a flya VSS cparasitic c=3f
Xwire_b flyb VSS cparasitic c=3f
Xwire_rail VDD2X VSS cparasitic c=20f

.ends charge_pump
