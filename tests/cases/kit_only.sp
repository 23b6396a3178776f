* ==============================================================================
* kit_only.sp  Block of kit devices, a project block and wire loads
* ==============================================================================
.subckt good A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XR1 A N VSS rppd w=0.5u l=2u
XC1 N VSS cap_cmim w=2u l=2u
XI1 N Y VDD VSS inverter
CWY Y VSS 5f
CPADA A VSS 100f
.ends good
