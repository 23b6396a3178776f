* ==============================================================================
* ideal_elements.sp  Block with every element kind a block must not hold
* ==============================================================================
.subckt bad A Y VDD VSS
B1 Y VSS V = v(A) > 0.6 ? 1.2 : 0
R1 A Y 1k
S1 A Y VDD VSS switch
C1 A VSS 10f
V1 A VSS 0.6
E1 Y VSS A VSS 10
XU1 A Y ideal_amplifier
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends bad
