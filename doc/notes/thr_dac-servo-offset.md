# thr_dac: centre offset of the fast servo

## 1. Failure

The rewritten DAC drives its whole string from one PMOS source at the top, and a PMOS pair comparing S055 with VZERO sets the bottom sink through a diode-connected NMOS and a 2x mirror. The pair only balances when the sink mirror, the top source and the pair's tail hold their drawn ratios. They do not: the sink sits 0.2 V above ground while its input device sits at its gate voltage, and at ss_cold the pair's tail has under 0.1 V across it. The centre tap sat 23 mV above VZERO at tt with the first sizes, and between -6 and +16 mV over the four corners once the sink's input device had its drain lowered by a series rppd (operating point of the DAC with VZERO from an ideal 0.46 V source, schematic, tt, ss_cold, ss_hot and ff_cold). Every threshold moves with the centre, so the error reads directly as INL about VZERO.

## 2. Fix

A slow loop was added beside the fast one. A small PMOS pair integrates S055 against VZERO on a 2 pF cap_cmim and steals a trimmed current (about 8 µA, half of its range) from the sink mirror's input, and the sink was widened to 2.4x so that the nominal steal leaves the loop balanced. The integrator cannot wind up in idle because the DAC stays biased through idle. The centre now lies within 0.4 mV of VZERO at tt and 1.6 mV at ss_cold (thr_dac bench with zero_replica, schematic).
