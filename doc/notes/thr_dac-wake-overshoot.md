# thr_dac: settling at ss_hot after the front-end rework

## 1. Failure

After the front end was retuned for the physical channel (wider mirror and CTLE in zero_replica, a third of its load in rsil), dac_settle at ss_hot rose from 12.3 ns to 29.7 ns (thr_dac bench, ss_hot, schematic), and at ss_cold from 19.9 ns to 26.7 ns. The limit is 20 ns.

## 2. Cause

Two parts add up. The replica's divider now rests 60 to 190 mV above the running VZERO in idle, because the output pair sinks more than it sources while running (168 mV at ss_hot in the bench). And VZERO overshoots by about 110 mV some 3 ns after EN rises, before the NMOS half of the output mirror has caught up with the PMOS half, and settles about 25 ns after wake. The thresholds follow both through the DAC's centre servo.

## 3. Attempts

An idle-only leg from VZERO to VSS (an NMOS switch on ENB and an rppd of about six times the divider's Thevenin resistance) brings the idle level within about 40 mV of the running one at both slow corners. It mends ss_cold but not ss_hot, where the overshoot alone sets the time. The table gives the thr_dac bench at the two slow corners (schematic).

| zero_replica | ss_hot settle | ss_hot wake step | ss_cold settle | ss_cold wake step |
|---|---|---|---|---|
| no idle leg | 29.7 ns | 168 mV | 26.7 ns | 87 mV |
| idle leg, rppd 60 µm | 24.2 ns | 11 mV | not run | about −56 mV (operating point) |
| idle leg, rppd 75 µm (kept) | 24.7 ns | 33 mV | 17.1 ns | 41 mV |

## 4. Open

The leg of 75 µm is kept. dac_settle stays pending at ss_hot with 24.7 ns. The remaining fix is in the replica's wake order (the NMOS output half turned on with or ahead of the PMOS half), which the lane's wake row also depends on.
