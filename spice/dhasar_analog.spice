* dhasar analog top level

.subckt dhasar_analog VIN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ PHI_Z PHI_S PHI_C PHI_SER COMP_EN TRIM_EN
+ C1_11 C1_10 C1_9 C1_8 C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0
+ C2_11 C2_10 C2_9 C2_8 C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0
+ DEC VDD VSS

* Phase driver
XPD CLK PHI_Z PHI_S PHI_C PHI_SER COMP_EN TRIM_EN
+ C1_11 C1_10 C1_9 C1_8 C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0
+ C2_11 C2_10 C2_9 C2_8 C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0
+ PHZ PHS PHC PHSER CLKC TRIMEN
+ P1B_11 P1B_10 P1B_9 P1B_8 P1B_7 P1B_6 P1B_5 P1B_4 P1B_3 P1B_2 P1B_1 P1B_0
+ P2B_11 P2B_10 P2B_9 P2B_8 P2B_7 P2B_6 P2B_5 P2B_4 P2B_3 P2B_2 P2B_1 P2B_0
+ PHC_H VDD VSS phase_driver

* Level shifters to the doubled rail
XLSS PHS PHS_H PHSB_H VDD VDD2X VSS sample_shifter
XLSC PHC PHC_H PHCB_H VDD VDD2X VSS level_shifter
XLSR PHSER PHSER_H PHSERB_H VDD VDD2X VSS level_shifter

* Capacitor DACs and their switches
XDAC VIN T1 T2 PHZ PHC PHS_H PHSB_H PHC_H PHSER_H PHSERB_H
+ P1B_11 P1B_10 P1B_9 P1B_8 P1B_7 P1B_6 P1B_5 P1B_4 P1B_3 P1B_2 P1B_1 P1B_0
+ P2B_11 P2B_10 P2B_9 P2B_8 P2B_7 P2B_6 P2B_5 P2B_4 P2B_3 P2B_2 P2B_1 P2B_0
+ VDD VDD2X VSS dac_array

* Comparator, T2 on the non-inverting input
XCMP T2 T1 CLKC TRIMEN PHZ PHSER TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDD VDD2X VSS comparator

* Switch-drive rail
XCP CLK VDD2X VDD VSS charge_pump
.ends dhasar_analog
