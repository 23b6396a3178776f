* ==============================================================================
* cal_short.sp  Calibration short across the receive pads
* ==============================================================================
.subckt cal_short INP INN SHORT VSS

XMSW INP SHORT INN VSS sg13_lv_nmos w=120u l=0.13u ng=24    $ pads sit near 0.13 V, so NMOS alone is enough

.ends cal_short
