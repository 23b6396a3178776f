# thr_preamp: MID bandwidth under the StrongARM load

## 1. Failure

With two StrongARMs of branch `slicer` on each preamp in place of 30 fF, the MID preamp's bandwidth fell to 1.64 GHz at tt (preamp bench, schematic) and 1.43 GHz at ss_cold (scratch deck with the same slicers, schematic), against the 1.5 GHz of the preamp_bandwidth row.

## 2. Cause

Each StrongARM has a 12 µm input pair, so each output carries about 45 fF where 30 fF was assumed. MID has the highest load resistance of the three, because its divider takes a quarter of the gain.

## 3. Fix

MID's tail was raised by a quarter (60 µm, 120 µA at tt) and its loads lowered from 1.76 to 1.44 kΩ, which keeps the gain at 1.42 to 1.50 and raises the bandwidth to 1.67 GHz at ss_cold and 1.96 GHz at tt (preamp bench, schematic). The three preamps then draw 1.11 mW at tt.
