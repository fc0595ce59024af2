* comparator

.subckt comparator INP INN CLKC TRIMEN PHZ PHSER TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT VDD VDD2X VSS

* tail and input pair
* The pair runs near threshold at slow_cold (0.45 V common mode), so it is wide.
XMtail TAIL CLKD VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ narrow: limits current, lengthens integration and its gain
XM1 XP GP TAIL VSS sg13_lv_nmos w=8u l=1u ng=4 $ 8 um2 for about 1.4 mV offset sigma
XM2 XN GN TAIL VSS sg13_lv_nmos w=8u l=1u ng=4 $ matches XM1

* input isolation
* The switches open before the tail turns on, so the pair's kickback lands on matched local
* capacitors and not on the top plates, whose plate drive differs between DAC1 and DAC2
* with the code. Without them, 12 of 19 code centres were misread by up to 2 LSB.
* They are hv devices gated from VDD2X because the top plates carry up to 1.9 V in sampling.
XSWP INP SWG GP VSS sg13_hv_nmos w=0.4u l=0.45u $ GP within 1 uV of the top plate 12 ns after closing at slow_cold
XSWN INN SWG GN VSS sg13_hv_nmos w=0.4u l=0.45u $ matches XSWP
XCLP GP VSS cap_cmim w=6u l=6u $ 55 fF: holds the gates up while the pair takes its channel charge
XCLN GN VSS cap_cmim w=6u l=6u $ matches XCLP

* gate zero while the series switch is closed
* GP and GN sit at VSS through zero and sampling, so their first closing at hold adds the same
* empty capacitance to both top plates.
XZGP GP PHSER VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XZGN GN PHSER VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ matches XZGP

* isolation enable
* The switches close only in the bit cycles, once TRIMEN has risen with the hold step and its
* delay has passed, and once the tail is off. CLKC opens them at once.
XTRD TRIMEN TRDB VDD VSS comparator_delay_trim $ closes about 2 ns after the hold step
* PHSER rises some 5 ns before TRDB at the end of a conversion, so it sits above TRDB in the
* stack. With PHSER next to CLOSE, OR1 was left floating at VDD and TRDB's rise lifted it 0.2 V.
XOR1 CLOSE TRDB OR1 VDD sg13_lv_pmos w=0.6u l=0.13u $ stacked, closing is not urgent
XOR2 OR1 PHSER OR2 VDD sg13_lv_pmos w=0.6u l=0.13u
XOR3 OR2 CLKD OR3 VDD sg13_lv_pmos w=0.6u l=0.13u
XOR4 OR3 CLKC VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNR1 CLOSE PHSER VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNR2 CLOSE TRDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNR3 CLOSE CLKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNR4 CLOSE CLKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ opens the switches first
XOPP OPEN CLOSE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XOPN OPEN CLOSE VSS VSS sg13_lv_nmos w=0.15u l=0.6u $ weak: SWG's pull-down lets go only after SWGB has fallen

* late release of SWGB's pull-down
* Each pull-down of the shifter turns on at once and lets go only once the other side has
* swung. A pull-down that let go first left its node floating while the cross-coupled load's
* gate swung 2.4 V, which pulled the node 0.3 to 0.48 V below VSS.
XCBP CB CLOSE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCBN CB CLOSE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLATEP CLOSEL CB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XLATEN CLOSEL CB VSS VSS sg13_lv_nmos w=0.15u l=0.65u $ weak: SWGB's pull-down lets go only after SWG has fallen

* switch gate shifter to VDD2X
XSH SWG SWGB OPEN CLOSEL VDD2X VSS comparator_shifter

* tail delay
XDLY CLKC CLKB VDD VSS comparator_delay_tail $ the tail waits for the switches to open
XTAILP CLKD CLKB VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ weak: a fast tail turn-on lifts XP and XN 0.13 V above VDD at fast_hot
XTAILN CLKD CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* regenerative latch
XM3 LP LN XP VSS sg13_lv_nmos w=4u l=1u ng=2 $ 4 um2: latch mismatch moves the offset between corners
XM4 LN LP XN VSS sg13_lv_nmos w=4u l=1u ng=2 $ matches XM3
XM5 LP LN VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ as XM3, smaller doubles the drift at fast_hot
XM6 LN LP VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ matches XM5

* precharge
* In reset the low latch node and its pair drain rise under the high node's latch NMOS, whose
* channel charge then lifts the high node. The precharge is weak so that this rise is slow.
XM7 LP CLKC VDD VDD sg13_lv_pmos w=0.15u l=0.4u $ weak: with 0.5 x 0.13 um LN reached VDD + 0.26 V at fast_hot
XM8 LN CLKC VDD VDD sg13_lv_pmos w=0.15u l=0.4u $ matches XM7
XM9 XP CLKC VDD VDD sg13_lv_pmos w=0.15u l=0.25u $ weak, and short to keep the clock feedthrough small
XM10 XN CLKC VDD VDD sg13_lv_pmos w=0.15u l=0.25u $ matches XM9

* set and reset inverters
XM11 SP LP VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ small load on the latch node
XM12 SP LP VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ small load on the latch node
XM13 SN LN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ matches XM11
XM14 SN LN VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ matches XM12

* NOR latch, Q high when INP wins
XM15 Q1 SN VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ stacked pull-up, wider than the NMOS
XM16 Q QB Q1 VDD sg13_lv_pmos w=0.8u l=0.13u $ stacked pull-up
XCQ1 VSS Q1 VSS VSS sg13_lv_nmos w=1u l=0.5u $ gate capacitor: QB's rise lifted the floating Q1 0.1 V above VDD
XM17 Q SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XM18 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XM19 QB1 SP VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ matches XM15
XM20 QB Q QB1 VDD sg13_lv_pmos w=0.8u l=0.13u $ matches XM16
XCQ2 VSS QB1 VSS VSS sg13_lv_nmos w=1u l=0.5u $ matches XCQ1
XM21 QB SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XM22 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum

* output buffer
* The dummy on Q matches the load on QB to keep the latch symmetric.
XM23 OUT QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives the controller's decision input
XM24 OUT QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the controller's decision input
XM25 QD Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ dummy, matches XM23
XM26 QD Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ dummy, matches XM24

* trim side select
XM30 T4B TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ static pin, minimum
XM31 T4B TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static pin, minimum

* trim drivers, INP side (TRIM4 high)
Xap0 DP0 TRIMEN TRIM4 TRIM0 VDD VSS comparator_and3
Xap1 DP1 TRIMEN TRIM4 TRIM1 VDD VSS comparator_and3
Xap2 DP2 TRIMEN TRIM4 TRIM2 VDD VSS comparator_and3
Xap3 DP3 TRIMEN TRIM4 TRIM3 VDD VSS comparator_and3

* trim drivers, INN side (TRIM4 low)
Xan0 DN0 TRIMEN T4B TRIM0 VDD VSS comparator_and3
Xan1 DN1 TRIMEN T4B TRIM1 VDD VSS comparator_and3
Xan2 DN2 TRIMEN T4B TRIM2 VDD VSS comparator_and3
Xan3 DN3 TRIMEN T4B TRIM3 VDD VSS comparator_and3

* trim node zero switches
XM32 TP PHZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, TP stays below 0.9 V
XM33 TN PHZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ matches XM32

* INP trim array
* One step is VDD * Ct / 24 Ct * Ck / C(INP), about 0.59 mV at typical with 16 Cu, the isolation
* capacitor and the parasitic on INP.
Xkp INP TP cap_cmim w=2u l=2u $ coupling Ck, one trim unit Ct of about 6.3 fF
Xfp1 TP VSS cap_cmim w=2u l=2u $ eight fixed units bring TP to 24 Ct
Xfp2 TP VSS cap_cmim w=2u l=2u
Xfp3 TP VSS cap_cmim w=2u l=2u
Xfp4 TP VSS cap_cmim w=2u l=2u
Xfp5 TP VSS cap_cmim w=2u l=2u
Xfp6 TP VSS cap_cmim w=2u l=2u
Xfp7 TP VSS cap_cmim w=2u l=2u
Xfp8 TP VSS cap_cmim w=2u l=2u
Xp0a TP DP0 cap_cmim w=2u l=2u $ binary units of Ct, one per step
Xp1a TP DP1 cap_cmim w=2u l=2u
Xp1b TP DP1 cap_cmim w=2u l=2u
Xp2a TP DP2 cap_cmim w=2u l=2u
Xp2b TP DP2 cap_cmim w=2u l=2u
Xp2c TP DP2 cap_cmim w=2u l=2u
Xp2d TP DP2 cap_cmim w=2u l=2u
Xp3a TP DP3 cap_cmim w=2u l=2u
Xp3b TP DP3 cap_cmim w=2u l=2u
Xp3c TP DP3 cap_cmim w=2u l=2u
Xp3d TP DP3 cap_cmim w=2u l=2u
Xp3e TP DP3 cap_cmim w=2u l=2u
Xp3f TP DP3 cap_cmim w=2u l=2u
Xp3g TP DP3 cap_cmim w=2u l=2u
Xp3h TP DP3 cap_cmim w=2u l=2u

* INN trim array
Xkn INN TN cap_cmim w=2u l=2u $ coupling Ck, matches Xkp
Xfn1 TN VSS cap_cmim w=2u l=2u $ eight fixed units bring TN to 24 Ct
Xfn2 TN VSS cap_cmim w=2u l=2u
Xfn3 TN VSS cap_cmim w=2u l=2u
Xfn4 TN VSS cap_cmim w=2u l=2u
Xfn5 TN VSS cap_cmim w=2u l=2u
Xfn6 TN VSS cap_cmim w=2u l=2u
Xfn7 TN VSS cap_cmim w=2u l=2u
Xfn8 TN VSS cap_cmim w=2u l=2u
Xn0a TN DN0 cap_cmim w=2u l=2u $ binary units of Ct, one per step
Xn1a TN DN1 cap_cmim w=2u l=2u
Xn1b TN DN1 cap_cmim w=2u l=2u
Xn2a TN DN2 cap_cmim w=2u l=2u
Xn2b TN DN2 cap_cmim w=2u l=2u
Xn2c TN DN2 cap_cmim w=2u l=2u
Xn2d TN DN2 cap_cmim w=2u l=2u
Xn3a TN DN3 cap_cmim w=2u l=2u
Xn3b TN DN3 cap_cmim w=2u l=2u
Xn3c TN DN3 cap_cmim w=2u l=2u
Xn3d TN DN3 cap_cmim w=2u l=2u
Xn3e TN DN3 cap_cmim w=2u l=2u
Xn3f TN DN3 cap_cmim w=2u l=2u
Xn3g TN DN3 cap_cmim w=2u l=2u
Xn3h TN DN3 cap_cmim w=2u l=2u

* wire loads
Xw1 XP VSS cparasitic c=1f
Xw2 XN VSS cparasitic c=1f
Xw3 LP VSS cparasitic c=1.5f
Xw4 LN VSS cparasitic c=1.5f
Xw5 TP VSS cparasitic c=2f
Xw6 TN VSS cparasitic c=2f
Xw7 TAIL VSS cparasitic c=1f
.ends comparator

* Switch gate shifter, its own subcircuit so that the pump bench can load the rail with it
* SWG falls through its own pull-down as soon as OPEN rises; only its rise waits for the cross-coupled load.
.subckt comparator_shifter SWG SWGB OPEN CLOSE VDD2X VSS
XSHG SWG OPEN VSS VSS sg13_hv_nmos w=2u l=0.45u $ beats XSHLG with VDD on its gate at slow_cold
XSHB SWGB CLOSE VSS VSS sg13_hv_nmos w=2u l=0.45u $ matches XSHG
XSHLG SWG SWGB VDD2X VDD2X sg13_hv_pmos w=0.3u l=0.5u $ weak: little crowbar charge from the rail
XSHLB SWGB SWG VDD2X VDD2X sg13_hv_pmos w=0.3u l=0.5u $ matches XSHLG
.ends comparator_shifter

* Delay cells, both edges, inverting
* An inverter drives a poly resistor into gate capacitors, a second inverter reads the slow
* node and a third buffers it. No gate on the slow node switches, so the node follows its RC and stays within
* the rails. The long-channel inverters that these replace kicked their own outputs about
* 0.9 V past either rail.
.subckt comparator_delay_trim IN OUT VDD VSS
XN1 FEED IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ on-resistance a small part of the resistor's, so the MOS corner moves the delay little
XP1 FEED IN VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ the NMOS's on-resistance, for equal edges
XR FEED SLOW VSS rppd w=0.5u l=115u $ SWG closes about 2.1 ns after the plate edge at typical
XCN VSS SLOW VSS VSS sg13_lv_nmos w=1u l=2u $ gate capacitor, inverted while SLOW is high
XCP VDD SLOW VDD VDD sg13_lv_pmos w=1u l=2u $ gate capacitor, inverted while SLOW is low
XN2 MID SLOW VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ reads SLOW
XP2 MID SLOW VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ near the NMOS width, so the threshold sits near VDD/2
XN3 OUT MID VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XP3 OUT MID VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends comparator_delay_trim

.subckt comparator_delay_tail IN OUT VDD VSS
XN1 FEED IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as in the trim delay
XP1 FEED IN VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ as in the trim delay
XR FEED SLOW VSS rppd w=0.5u l=60u $ about 1 ns at typical
XCN VSS SLOW VSS VSS sg13_lv_nmos w=1u l=1u $ small: it switches every bit cycle, and each cycle draws its charge from VDD
XCP VDD SLOW VDD VDD sg13_lv_pmos w=1u l=1u $ matches XCN
XN2 MID SLOW VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ as in the trim delay
XP2 MID SLOW VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ as in the trim delay
XN3 OUT MID VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XP3 OUT MID VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends comparator_delay_tail

.subckt comparator_and3 Y A B C VDD VSS
XM1 YB A VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum, switches once a conversion
XM2 YB B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM3 YB C VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM4 YB A S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XM5 S1 B S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XM6 S2 C VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XM7 Y YB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM8 Y YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives up to 8 Ct
.ends comparator_and3
