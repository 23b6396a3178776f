* offset deck without its residual figure
* ==============================================================================
* offset_figures.sp  Offset deck that prints no residual
* ==============================================================================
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
.endc
.end
