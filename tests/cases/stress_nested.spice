* device check, nested cells around an extracted block

* Inverter, its PMOS split over a continuation line
.subckt inv IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ pull-down
XP OUT IN
+ VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends inv

.subckt buffer IN OUT VDD VSS
X1 IN MID VDD VSS inv
X2 MID OUT VDD VSS inv
Xwire MID VSS cparasitic c=1f
.ends buffer

.subckt top A Y
+ HIGH VDD VSS
XB A Y VDD VSS buffer
XFLAT Y HIGH VSS flat_block
RLOAD Y VSS 1meg
.ends top

* flat_block, extracted
.subckt flat_block IN HIGH VSS
X0 xg_ref IN VSS VSS sg13_hv_nmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=0.6u pre_layout=0
X1 xg_ref IN HIGH well sg13_hv_pmos ad=0.748p pd=5.08u as=0.748p ps=5.08u w=2.2u l=0.5u pre_layout=0
X2 xg_ref VSS cap_cmim l=4u w=4u
Cw0 IN xg_ref 3.311e-17
.ends flat_block
