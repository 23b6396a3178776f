* offset figures from two dividers, for the offset deck reader
* ==============================================================================
* offset_figures.sp  Stand-in offset deck printing both figures
* ==============================================================================
.lib nokit/models/corners.lib mos_tt
.include tests/cases/leaves.sp

* dividers of 12 mV and 6 mV at 1.2 V
VDD  vdd  0   {vdd}
R1   vdd  raw 99k
R2   raw  0   1k
R3   vdd  res 398k
R4   res  0   2k

.control
op
let raw_max_mv = 1000 * v(raw)
let residual_max_mv = 1000 * v(res)
echo "raw_max_mv = $&raw_max_mv"
echo "residual_max_mv = $&residual_max_mv"
.endc
.end
