RC pulse for the wrdata reader tests
* ==============================================================================
* rc_pulse.sp  Pulse into an RC load, written by wrdata
* ==============================================================================

* source and load
V1 a 0 PULSE(0 1 0 100p 100p 400p 1n)
R1 a b 1k
C1 b 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 2n
wrdata rc_pulse.txt v(a) v(b) i(V1)
.endc
.end
