* ==============================================================================
* leaves.sp  Two leaf cells with their supply pins
* ==============================================================================
.subckt inverter A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends inverter

.subckt buffer A
+ Y VDD VSS
X1 A N VDD VSS inverter
X2 N Y VDD VSS inverter
.ends buffer
