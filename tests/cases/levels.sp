* ==============================================================================
* levels.sp  Two levels over two leaves, for flattening
* ==============================================================================
.subckt pair A Y VDD VSS
X1 A N VDD VSS inverter
X2 N Y VDD VSS buffer
CWN N VSS 4f
.ends pair

.subckt top IN OUT VDD VSS
XP1 IN MID VDD VSS pair
XP2 MID OUT VDD VSS pair
XM9 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
CWMID MID VSS 6f
.ends top
