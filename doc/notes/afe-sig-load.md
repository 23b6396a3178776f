# afe: SIG load returned to a local divider instead of VREF

## 1. Problem

The first plan returned the SIG load resistor to VREF from bias_gen. The load carries up to ±0.25 mA of signal current at the outer levels. Any source resistance at VREF adds to the load at DC but not at high frequency once VREF is decoupled, which gives a low-frequency gain step and a long ISI tail. Holding the source resistance under a tenth of the 990 Ω load would cost about 3 mA in a resistor divider, against 0.5 mW for all of bias_gen.

## 2. Fix

mirror_diff returns SIG to a local Thevenin divider switched by EN (1.63 kΩ of rppd to VDD, 1.14 kΩ of rppd and about 1.1 kΩ of rsil to VSS), which gives about 0.94 kΩ at 0.58 VDD. The rsil share is explained in afe-sig-headroom.md. The zero-input level tracks the supply and the resistor corners together with zero_replica, which holds the same divider at eight times the resistance. mirror_diff and bias_gen lost their VREF port.
