* offset figures by measure, with a search measure that fails
* ==============================================================================
* offset_search.sp  Stand-in offset deck with measures
* ==============================================================================

* ramp to 1.2 V, read at two instants
VDD  vdd  0   PULSE(0 {vdd} 1n 1n 1n 5n 20n)
R1   vdd  0   1k

.tran 0.1n 10n
.meas tran trip_late when v(vdd)=2 rise=1
.meas tran raw_max_mv find v(vdd) at=1.5n
.meas tran residual_max_mv find v(vdd) at=1.25n
.end
