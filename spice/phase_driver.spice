* Phase driver

* Minimum inverter
.subckt pd_inv IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ next gate only
XP OUT IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ twice the NMOS for a centred threshold
.ends pd_inv

* Output inverter for one plate inverter or level shifter with its wire
.subckt pd_drive IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ about 20 fF in 0.2 ns, sharp enough to keep the load's crowbar small
XP OUT IN VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends pd_drive

* Two-input NAND
* Connect the input that falls last to A, next to the output. A lower gate that falls while
* the devices above it are off kicks the floating stack node below VSS.
.subckt pd_nand A B OUT VDD VSS
XNA OUT A MID VSS sg13_lv_nmos w=0.3u l=0.13u   $ stacked pair, twice the inverter NMOS
XNB MID B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPA OUT A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPB OUT B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends pd_nand

* Two-input NOR
.subckt pd_nor A B OUT VDD VSS
XNA OUT A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNB OUT B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPA MID A VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ stacked pair, twice the inverter PMOS
XPB OUT B MID VDD sg13_lv_pmos w=0.6u l=0.13u
.ends pd_nor

* Comparator-clock NOR, with a capacitor on its PMOS stack node
* Connect CLK to B, next to the output, so that the stack node follows CLKN while the enable
* is low. With CLK on A, every rising CLK edge of zero and sampling kicked the node 0.13 V above
* VDD. CLK and the enable still rise together at the end of the bit clocks, which kicked the node
* 0.18 V above VDD until it got its capacitor. It stays at VDD through the bit clocks, so the
* capacitor takes no charge there.
.subckt pd_clock_nor A B OUT VDD VSS
XNA OUT A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNB OUT B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPA MID A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPB OUT B MID VDD sg13_lv_pmos w=0.6u l=0.13u
XC VSS MID VSS VSS sg13_lv_nmos w=1u l=1u       $ about 9 fF while MID is high
.ends pd_clock_nor

* Delay cells, both edges, non-inverting
* An inverter drives a poly resistor into gate capacitors, and a second inverter
* reads the slow node. No gate on the slow node switches, so the node follows
* its RC and stays within the rails. A long-channel first stage kicked its own
* output about 0.9 V past either rail at fast_hot.
.subckt pd_delay_short IN OUT VDD VSS
XN1 FEED IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ on-resistance about a tenth of the resistor, so the MOS corner moves the delay little
XP1 FEED IN VDD VDD sg13_lv_pmos w=0.8u l=0.13u      $ the NMOS's on-resistance, for equal edges
XR FEED SLOW VSS rppd w=0.5u l=86u                   $ D1, about 2.9 ns at typical. rppd moves 10 % over the corners, rhigh 25 %
XCN VSS SLOW VSS VSS sg13_lv_nmos w=2u l=2u          $ gate capacitor, inverted while SLOW is high
XCP VDD SLOW VDD VDD sg13_lv_pmos w=2u l=2u          $ gate capacitor, inverted while SLOW is low
XN2 OUT SLOW VSS VSS sg13_lv_nmos w=0.4u l=0.13u     $ reads SLOW, wide enough to even the two edges at slow_cold
XP2 OUT SLOW VDD VDD sg13_lv_pmos w=0.45u l=0.13u    $ near the NMOS width, so the threshold sits near VDD/2
.ends pd_delay_short

.subckt pd_delay_mid IN OUT VDD VSS
XN1 FEED IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ as in D1
XP1 FEED IN VDD VDD sg13_lv_pmos w=0.8u l=0.13u      $ as in D1
XR FEED SLOW VSS rppd w=0.5u l=148u                  $ D2, about 5 ns at typical
XCN VSS SLOW VSS VSS sg13_lv_nmos w=2u l=2u          $ as in D1
XCP VDD SLOW VDD VDD sg13_lv_pmos w=2u l=2u          $ as in D1
XN2 OUT SLOW VSS VSS sg13_lv_nmos w=0.4u l=0.13u     $ as in D1
XP2 OUT SLOW VDD VDD sg13_lv_pmos w=0.45u l=0.13u    $ as in D1
.ends pd_delay_mid

.subckt pd_delay_long IN OUT VDD VSS
XN1 FEED IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ as in D1
XP1 FEED IN VDD VDD sg13_lv_pmos w=0.8u l=0.13u      $ as in D1
XR FEED SLOW VSS rppd w=0.5u l=260u                  $ D3, about 9 ns at typical, after the slow fall of PHS_H
XCN VSS SLOW VSS VSS sg13_lv_nmos w=2u l=2u          $ as in D1
XCP VDD SLOW VDD VDD sg13_lv_pmos w=2u l=2u          $ as in D1
XN2 OUT SLOW VSS VSS sg13_lv_nmos w=0.4u l=0.13u     $ as in D1
XP2 OUT SLOW VDD VDD sg13_lv_pmos w=0.45u l=0.13u    $ as in D1
.ends pd_delay_long

* Plate drive, slow rising edge
* PB rises slowly, so the plate inverter's NMOS lets its plate fall over about 2 ns. At the start
* of zero a plate that fell in 0.3 ns pulled its own top plate 0.12 V below VSS before the series
* switch could share the step with the other top plate. The long PMOS sits on the VDD side with its
* gate on VSS, so neither the input edge nor its own channel charge pulls PB below VSS.
.subckt pd_plate_drive IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ plate rises as before
XR MID VSS VDD VDD sg13_lv_pmos w=0.15u l=2u    $ about 8 ns of PB rise at fast_hot
XP OUT IN MID VDD sg13_lv_pmos w=0.3u l=0.13u   $ switch only, small overlap
.ends pd_plate_drive

* Plate level, delayed by D2 and inverted, held at VDD while HOLD is high
.subckt pd_plate_held C HOLD PB VDD VSS
X1 C DELAYED VDD VSS pd_delay_mid
X2 DELAYED HOLD LOW VDD VSS pd_nor
X3 LOW HIGH VDD VSS pd_inv
X4 HIGH PB VDD VSS pd_plate_drive
Xwire PB VSS cparasitic c=10f                   $ route to the plate inverter in dac_array
.ends pd_plate_held

* DAC1's plate level, through the same gates as DAC2's so that both keep one timing
.subckt pd_plate C PB VDD VSS
X1 C VSS PB VDD VSS pd_plate_held
.ends pd_plate

* Three-input NAND, inputs in the order of pd_nand
.subckt pd_nand3 A B C OUT VDD VSS
XNA OUT A MID1 VSS sg13_lv_nmos w=0.45u l=0.13u $ stack of three, three times the inverter NMOS
XNB MID1 B MID2 VSS sg13_lv_nmos w=0.45u l=0.13u
XNC MID2 C VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XPA OUT A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPB OUT B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPC OUT C VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends pd_nand3

* Rising edge delayed by D3, falling edge immediate
.subckt pd_late_rise IN OUT VDD VSS
X1 IN DELAYED VDD VSS pd_delay_long
X2 DELAYED IN OUTB VDD VSS pd_nand
X3 OUTB OUT VDD VSS pd_drive
.ends pd_late_rise

.subckt phase_driver CLK PHI_Z PHI_S PHI_C PHI_SER COMP_EN TRIM_EN
+ C1_11 C1_10 C1_9 C1_8 C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0
+ C2_11 C2_10 C2_9 C2_8 C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0
+ PHZ PHS PHC PHSER CLKC TRIMEN
+ P1B_11 P1B_10 P1B_9 P1B_8 P1B_7 P1B_6 P1B_5 P1B_4 P1B_3 P1B_2 P1B_1 P1B_0
+ P2B_11 P2B_10 P2B_9 P2B_8 P2B_7 P2B_6 P2B_5 P2B_4 P2B_3 P2B_2 P2B_1 P2B_0
+ PHC_H VDD VSS

* Series switch, undelayed
XSER1 PHI_SER SERB VDD VSS pd_inv
XSER2 SERB PHSER VDD VSS pd_drive
XWSER PHSER VSS cparasitic c=5f

* Sampling switch, D1
XS1 PHI_S SDEL VDD VSS pd_delay_short
XS2 SDEL SDELB VDD VSS pd_inv
XS3 SDELB PHS VDD VSS pd_drive
XWS PHS VSS cparasitic c=5f

* DAC2 held after sampling until PHC is seen closed
* DAC1's plates float from the opening of the sample gates to the closing of the reference gates.
* HOLD keeps DAC2's plates up over that time, so that they cannot drag the top plates and the
* floating plates below VSS when a zero follows sampling directly. SAMPLED rises D1 + D2 after
* PHI_S, once DAC2's plates are up, and falls D1 + D2 + D3 after it, well after PHC_H closes, so
* HOLD never rises at power-up and cannot stay up if PHC_H does not close.
XHS PHS PHSN VDD VSS pd_inv
XH1 PHSN SN2 VDD VSS pd_delay_mid
XH2 SN2 SN23 VDD VSS pd_delay_long
XH3 SN23 SN2 SAMPLED VDD VSS pd_nand

* PHC_H swings to VDD2X, so an hv inverter on VDD reads it.
XCN CLOSEDB PHC_H VSS VSS sg13_hv_nmos w=0.3u l=1u   $ long, so PHC_H must be well up
XCP CLOSEDB PHC_H VDD VDD sg13_hv_pmos w=1u l=0.5u    $ holds CLOSEDB up while PHC_H is low
* Gate capacitors hold CLOSEDB within the rails. PHC_H's full swing through the gates of XCN
* and XCP kicked it 0.2 to 0.3 V past either rail.
XCB1 VSS CLOSEDB VSS VSS sg13_lv_nmos w=1u l=1u      $ about 9 fF while CLOSEDB is high
XCB2 VDD CLOSEDB VDD VDD sg13_lv_pmos w=1u l=1u      $ and while it is low
XH4 SAMPLED CLOSEDB HOLDB VDD VSS pd_nand
XH5 HOLDB HOLD VDD VSS pd_drive
XWH HOLD VSS cparasitic c=10f                   $ to the twelve DAC2 plate gates

* Zero switches, rising edge D2 + D3, and D3 after HOLD
* PHZ waits until the plates, which fall slowly, have reached VSS. Closed earlier, the zero switches
* pin the top plates at VSS while the plates are still falling and pull them below it.
* PHZ drives the four zero switches and the comparator's trim zero switches
* directly, so it gets a stronger output stage.
XZ1 PHI_Z ZMID VDD VSS pd_delay_mid
XZ2 ZMID ZDEL VDD VSS pd_delay_long
XZ3 HOLDB RELEASED VDD VSS pd_late_rise
XZ4 ZDEL RELEASED PHI_Z ZB VDD VSS pd_nand3
XZN PHZ ZB VSS VSS sg13_lv_nmos w=1u l=0.13u    $ about 60 fF of gates and wire in 0.2 ns
XZP PHZ ZB VDD VDD sg13_lv_pmos w=2u l=0.13u
XWZ PHZ VSS cparasitic c=20f

* Reference switches, rising edge D3
XC1 PHI_C PHC VDD VSS pd_late_rise
XWC PHC VSS cparasitic c=10f                    $ level shifter and the sampling-bus clamp in dac_array

* Comparator trim, D2
XT1 TRIM_EN TDEL VDD VSS pd_delay_mid
XT2 TDEL TDELB VDD VSS pd_inv
XT3 TDELB TRIMEN VDD VSS pd_drive
XWT TRIMEN VSS cparasitic c=10f

* Comparator clock, CLK low and enabled
* CLK forces CLKC low in one gate while the enable passes two, so an enable
* that rises just after CLK cannot make a pulse.
XK1 COMP_EN ENB VDD VSS pd_inv
XK2 ENB CLK CLKN VDD VSS pd_clock_nor
XK3 CLKN CLKB VDD VSS pd_inv
XKN CLKC CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u $ 30 fF of StrongARM clock in 0.15 ns
XKP CLKC CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u
XWK CLKC VSS cparasitic c=10f

* DAC1 plates, D2
XA11 C1_11 P1B_11 VDD VSS pd_plate
XA10 C1_10 P1B_10 VDD VSS pd_plate
XA9 C1_9 P1B_9 VDD VSS pd_plate
XA8 C1_8 P1B_8 VDD VSS pd_plate
XA7 C1_7 P1B_7 VDD VSS pd_plate
XA6 C1_6 P1B_6 VDD VSS pd_plate
XA5 C1_5 P1B_5 VDD VSS pd_plate
XA4 C1_4 P1B_4 VDD VSS pd_plate
XA3 C1_3 P1B_3 VDD VSS pd_plate
XA2 C1_2 P1B_2 VDD VSS pd_plate
XA1 C1_1 P1B_1 VDD VSS pd_plate
XA0 C1_0 P1B_0 VDD VSS pd_plate

* DAC2 plates, D2 and held until PHC is seen closed
XB11 C2_11 HOLD P2B_11 VDD VSS pd_plate_held
XB10 C2_10 HOLD P2B_10 VDD VSS pd_plate_held
XB9 C2_9 HOLD P2B_9 VDD VSS pd_plate_held
XB8 C2_8 HOLD P2B_8 VDD VSS pd_plate_held
XB7 C2_7 HOLD P2B_7 VDD VSS pd_plate_held
XB6 C2_6 HOLD P2B_6 VDD VSS pd_plate_held
XB5 C2_5 HOLD P2B_5 VDD VSS pd_plate_held
XB4 C2_4 HOLD P2B_4 VDD VSS pd_plate_held
XB3 C2_3 HOLD P2B_3 VDD VSS pd_plate_held
XB2 C2_2 HOLD P2B_2 VDD VSS pd_plate_held
XB1 C2_1 HOLD P2B_1 VDD VSS pd_plate_held
XB0 C2_0 HOLD P2B_0 VDD VSS pd_plate_held

.ends phase_driver
