# afe: SIG load returned to a local divider instead of VREF

## 1. Problem

The first plan returned the SIG load resistor to VREF from bias_gen. The load carries up to ±0.25 mA of signal current at the outer levels. Any source resistance at VREF adds to the load at DC but not at high frequency once VREF is decoupled, which gives a low-frequency gain step and a long ISI tail. Holding the source resistance under a tenth of the 990 Ω load would cost about 3 mA in a resistor divider, against 0.5 mW for all of bias_gen.

## 2. Fix

mirror_diff returns SIG to a local Thevenin divider of two rppd (2.61 kΩ to VDD, 1.60 kΩ to VSS, both switched by EN), which gives 990 Ω at 0.38 VDD and draws 0.29 mA. The zero-input level tracks the supply and the resistor corners together with zero_replica, which holds the same divider at eight times the resistance. mirror_diff and bias_gen lost their VREF port.
