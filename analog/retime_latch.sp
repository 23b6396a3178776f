* ==============================================================================
* retime_latch.sp  Static latch, transparent while CK is low
* ==============================================================================
.subckt retime_latch D CK Q VDD VSS

* local clock
XMCP  CKB CK  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMCN  CKB CK  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* input stage, on while CK is low
XMIP1 IP1 D   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMIP2 X   CK  IP1 VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMIN2 X   CKB IN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIN1 IN1 D   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* output
XMOP  Q   X   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1    $ 10 fF demux input plus wire
XMON  Q   X   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1

* keeper, on while CK is high
XMFP1 FP1 Q   VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMFP2 X   CKB FP1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMFN2 X   CK  FN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFN1 FN1 Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends retime_latch
