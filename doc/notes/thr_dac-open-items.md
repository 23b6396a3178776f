# thr_dac: open items

## 1. Present figures

The transfer figures are taken from the operating point with EN high and the working codes (HI 42, MID 32, LO 21), which holds the settled transfer because the slicer loads are capacitive and carry no DC current. The error of every one of the 111 string taps is taken against a line through VZERO with the mean step of the string (step_mv), and the decoder is checked at the working codes only (the selected tap against the output). The earlier figures were taken 12 to 20 ns after each code change and contained unfinished settling.

The thr_dac testbench gives the following figures for the present netlist (schematic, VZERO 0.45 V through 10 kΩ).

| Figure             | tt    | ss_cold | ss_hot | ff_cold | Unit |
|--------------------|-------|---------|--------|---------|------|
| settle_ns          | 64.7  | 64.2    | 61.7   | 60.7    | ns   |
| kick_ripple_mv     | 0.84  | 0.71    | 0.63   | 0.51    | mV   |
| inl_max_lsb        | 0.82  | 0.90    | 1.75   | 0.76    | LSB  |
| step_min_lsb       | 0.99  | 0.98    | 0.97   | 0.99    | LSB  |
| step_mv            | 4.91  | 4.53    | 4.73   | 5.17    | mV   |
| vzero_pull_mv      | <0.01 | <0.01   | <0.01  | <0.01   | mV   |
| wake_vzero_peak_mv | 48    | 42      | 37     | 62      | mV   |
| dac_power_mw       | 0.49  | 0.40    | 0.39   | 0.60    | mW   |
| dac_idle_uw        | 0.21  | 0.17    | 0.25   | 0.20    | µW   |

The step lies between -9.4 % (ss_cold) and +3.5 % (ff_cold) of 5 mV. Shortening R1B from 25 to 24 units would centre this spread, which needs one more run at every corner. The netlist holds 734 MOS devices.

## 2. Wake time

The thresholds need about 65 ns after EN rises to come within 5 mV, against a budget of 20 ns. The reference current is settled about 20 ns after EN rises at tt (testbench with internal nodes probed). The remaining time is spent by the offset integrator of the centre servo. Its output TG rises by about 60 mV while the reference starts, and it returns at about 1.3 mV/ns, so all three thresholds drift together (thr_dac testbench, tt). Holding TG at VZERO until the start-up flag X falls (XMTGX) did not remove the kick. Note that settle_ns is taken against the mean of the last 10 ns of an 80 ns run, while the thresholds are still drifting, so the real settling time is longer than the table shows.

The integrator must hold the offset of the fast amplifier, which follows from the current difference described below. If the bottom sink matched the top source, this offset would be close to zero, the idle park of TG at VZERO would already be the settled state, and the kick would be the only error left to remove.

## 3. Unequal halves of the string

The fast centre amplifier still carries the difference between the top source and the bottom sink as a DC current, so the two halves of the string run at different currents. The drain of the sink reference XMND is placed near the S000 level by two units of rppd (RD), which holds the error below one LSB at tt and ss_cold but not at ss_hot (1.75 LSB). The intended fix is to let the integrator trim the bottom sink rather than the input of the fast amplifier, so that no DC current flows at the centre tap.

## 4. VZERO at wake

VZERO moves by up to 62 mV during the wake (ff_cold, 10 kΩ source). The coupling path has not been traced, and the peak must be checked in the lane, where VZERO has a lower source resistance.
