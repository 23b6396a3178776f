* ==============================================================================
* cg_bias.sp  Common-gate bias from a 1/8 replica leg
* ==============================================================================
.subckt cg_bias VBCG EN VDD VSS

* enable
XMIN  ENB  EN   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMIP  ENB  EN   VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1

* replica feed
XMSW  NTOP ENB  VDD  VDD sg13_lv_pmos w=20u l=0.13u ng=4
XRTOP NTOP VBCG VSS  rppd w=2u l=14.357u                    $ 312 uA at tt, 1/8 of a leg

* replica leg
XMR   VBCG VBCG RS   VSS sg13_lv_nmos w=50u l=0.13u ng=10   $ 1/8 of the CG device
XRRT  RS   RT   VSS  rppd w=1u l=1.277u                     $ 1/8 width of the tail resistor
XMRS  RT   EN   VSS  VSS sg13_lv_nmos w=25u l=0.13u ng=5    $ 1/8 of the tail gate

* idle pull-down and decoupling
XMOFF VBCG ENB  VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCDEC VBCG VSS  cap_cmim w=20u l=20u

.ends cg_bias
