* dac_array

* Plate: sample gate from the sampling bus, reference gate, plate inverter
.subckt plate_switch PLATE SB PB PHS_H PHSB_H PHC_H GC VMAX VDD VSS
* sample gate, hv: plate and bus reach VIN
* hv lengths 0.6 um (NMOS) and 0.5 um (PMOS) are where the kit rates thick oxide for 3.3 V
XNS PLATE PHS_H SB VSS sg13_hv_nmos w=1.4u l=0.6u ng=1
* PMOS carries the top of the range, where the NMOS runs out of overdrive
XPS PLATE PHSB_H SB VMAX sg13_hv_pmos w=2.2u l=0.5u ng=1

* reference gate, hv: plate sits at VIN while the gate is open
XNR PLATE PHC_H REF VSS sg13_hv_nmos w=1.4u l=0.6u ng=1
XPR PLATE GC REF VMAX sg13_hv_pmos w=2.2u l=0.5u ng=1

* plate inverter, lv
* The reference gate closes while this NMOS holds REF at VSS, so it must be well over twice as
* strong as the gate to keep REF below VDD when a plate at full scale lands on it.
XNI REF PB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPI REF PB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends plate_switch


* Inverter on the VIN rail
* Its output is the off-gate of a PMOS facing VIN, so it rises to VIN itself and never to a rail that can
* sit below VIN while VDD2X starts.
.subckt vin_inverter OUT IN VIN VSS
XN OUT IN VSS VSS sg13_hv_nmos w=1.4u l=0.6u ng=1
XP OUT IN VIN VIN sg13_hv_pmos w=1.1u l=0.5u ng=1
.ends vin_inverter

* Well selector, higher of VIN and VDD2X
.subckt well_selector VMAX VIN VDD2X
XPA VMAX VIN VDD2X VMAX sg13_hv_pmos w=1.1u l=0.5u ng=1
XPB VMAX VDD2X VIN VMAX sg13_hv_pmos w=1.1u l=0.5u ng=1
.ends well_selector

* Unit capacitor, cap_cmim 4 x 4 um
.subckt unit_cap TOP BOTTOM
XC TOP BOTTOM cap_cmim w=4u l=4u
.ends unit_cap

* Hybrid DAC: MSB array m4 m2 m1 mt and main array a4 a2 a1 on T, sub-DAC s8 s4 s2 s1 sd on B
.subckt hybrid_dac T B M4 M2 M1 MT A4 A2 A1 S8 S4 S2 S1 SD
XM4a T M4 unit_cap
XM4b T M4 unit_cap
XM4c T M4 unit_cap
XM4d T M4 unit_cap
XM2a T M2 unit_cap
XM2b T M2 unit_cap
XM1 T M1 unit_cap
XMT T MT unit_cap

XA4a T A4 unit_cap
XA4b T A4 unit_cap
XA4c T A4 unit_cap
XA4d T A4 unit_cap
XA2a T A2 unit_cap
XA2b T A2 unit_cap
XA1 T A1 unit_cap

* Coupling capacitor (16 Cu + Cb)/15, sized on the extracted layout
* B carries 7.9 fF of wiring to fixed nets and 13.3 fF to its own plates, which switch with them.
* The layout draws this capacitor at the size given here.
XCC T B cap_cmim w=4.145u l=4.145u

XS8a B S8 unit_cap
XS8b B S8 unit_cap
XS8c B S8 unit_cap
XS8d B S8 unit_cap
XS8e B S8 unit_cap
XS8f B S8 unit_cap
XS8g B S8 unit_cap
XS8h B S8 unit_cap
XS4a B S4 unit_cap
XS4b B S4 unit_cap
XS4c B S4 unit_cap
XS4d B S4 unit_cap
XS2a B S2 unit_cap
XS2b B S2 unit_cap
XS1 B S1 unit_cap
XSD B SD unit_cap
.ends hybrid_dac

.subckt dac_array VIN T1 T2 PHZ PHC PHS_H PHSB_H PHC_H PHSER_H PHSERB_H
+ P1B_11 P1B_10 P1B_9 P1B_8 P1B_7 P1B_6 P1B_5 P1B_4 P1B_3 P1B_2 P1B_1 P1B_0
+ P2B_11 P2B_10 P2B_9 P2B_8 P2B_7 P2B_6 P2B_5 P2B_4 P2B_3 P2B_2 P2B_1 P2B_0
+ VDD VDD2X VSS

* Capacitor arrays
XDAC1 T1 B1 D1_11 D1_10 D1_9 D1_8 D1_7 D1_6 D1_5 D1_4 D1_3 D1_2 D1_1 D1_0 hybrid_dac
XDAC2 T2 B2 D2_11 D2_10 D2_9 D2_8 D2_7 D2_6 D2_5 D2_4 D2_3 D2_2 D2_1 D2_0 hybrid_dac

* Input gate, VIN to the sampling bus
* The bus is held at VSS outside sampling, so this PMOS can take VIN itself as its off-gate and well.
XNIN SB PHS_H VIN VSS sg13_hv_nmos w=5.4u l=0.6u ng=2
XPIN SB GS VIN VIN sg13_hv_pmos w=9u l=0.5u ng=2
XGS GS PHS_H VIN VSS vin_inverter
XNSB SB PHC VSS VSS sg13_hv_nmos w=1.4u l=0.6u ng=1

* Reference-gate PMOS off-gate, VIN when open
* GC must hold VSS as firmly as DAC2's tied gates while the comparator kicks the plates back.
XGC GC PHC_H VIN VSS vin_inverter

* Well of the PMOS that face the plates
XSEL VMAX VIN VDD2X well_selector

* Well decoupling, one MIM over each switch row
* Near full scale VIN sits within a threshold of VDD2X, both selector devices are off, and only
* this capacitance holds VMAX against the charge that the plate edges pull through the wells.
* The pair gives 1.5 pF, or 1.35 pF at the bcs corner, which keeps VMAX less than 0.13 V above
* max(VIN, VDD2X) at fast_hot on the extracted array. An ideal 1 pF left it 0.16 V above.
XCV1 VMAX VSS cap_cmim w=34.5u l=14.5u
XCV2 VMAX VSS cap_cmim w=34.5u l=14.5u

* DAC1 plates
XP1_11 D1_11 SB P1B_11 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_10 D1_10 SB P1B_10 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_9 D1_9 SB P1B_9 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_8 D1_8 SB P1B_8 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_7 D1_7 SB P1B_7 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_6 D1_6 SB P1B_6 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_5 D1_5 SB P1B_5 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_4 D1_4 SB P1B_4 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_3 D1_3 SB P1B_3 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_2 D1_2 SB P1B_2 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_1 D1_1 SB P1B_1 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch
XP1_0 D1_0 SB P1B_0 PHS_H PHSB_H PHC_H GC VMAX VDD VSS plate_switch

* DAC2 plates
* They copy DAC1's plate circuit, with the sample gate held off and the reference gate held on,
* so that both top plates see the same plate impedance when the comparator kicks them back.
XP2_11 D2_11 VSS P2B_11 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_10 D2_10 VSS P2B_10 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_9 D2_9 VSS P2B_9 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_8 D2_8 VSS P2B_8 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_7 D2_7 VSS P2B_7 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_6 D2_6 VSS P2B_6 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_5 D2_5 VSS P2B_5 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_4 D2_4 VSS P2B_4 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_3 D2_3 VSS P2B_3 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_2 D2_2 VSS P2B_2 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_1 D2_1 VSS P2B_1 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch
XP2_0 D2_0 VSS P2B_0 VSS VDD2X VDD2X VSS VMAX VDD VSS plate_switch

* Series switch, T1 to T2
* Top plates stay below 1.9 V, under the rail, so the PMOS well sits on VDD2X.
XNSER T1 PHSER_H T2 VSS sg13_hv_nmos w=2.7u l=0.6u ng=1
XPSER T1 PHSERB_H T2 VDD2X sg13_hv_pmos w=2.2u l=0.5u ng=1

* Zero switches
XZT1 T1 PHZ VSS VSS sg13_hv_nmos w=1.4u l=0.6u ng=1
XZT2 T2 PHZ VSS VSS sg13_hv_nmos w=1.4u l=0.6u ng=1
XZB1 B1 PHZ VSS VSS sg13_hv_nmos w=1.4u l=0.6u ng=1
XZB2 B2 PHZ VSS VSS sg13_hv_nmos w=1.4u l=0.6u ng=1

.ends dac_array
