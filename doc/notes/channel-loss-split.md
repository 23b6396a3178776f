# Channel loss split and long ISI tail

## 1. Cause

The peak-distortion estimate in "Design review of the Empyx plan" (finding R7) assumes that the 7 dB at 1 GHz is split between skin and dielectric loss. With a loss tangent of 0.02, the dielectric loss of a 400 ps line is only 0.22 dB at 1 GHz, and the conductor carries the remaining 6.8 dB. Skin loss falls only as the square root of frequency, so the channel still loses 0.94 dB at 10 MHz and 2.56 dB at 100 MHz. The pulse response therefore has a long low-frequency tail.

The table below gives the pulse response of the channel model at the receiver pads (100 ohm with 200 fF a pad), sampled once a UI at its peak over a 200 ns window. The model matches the ngspice transient of the committed ladder within 0.15 % of the peak (linear ladder, so no corner applies).

| Quantity | Value |
|---|---|
| Main cursor, 1 V open-circuit pulse of 500 ps | 0.322 V |
| First post-cursor over main cursor | 0.14 |
| Sum of ISI magnitudes over main cursor | 0.53 |
| Part of that sum more than 10 UI after the main cursor | 0.19 |

## 2. Consequence

No change to the channel removes the tail within its requirements. A line of 1.6 ns with the same 7 dB at 1 GHz still gives an ISI sum of 0.47 (0.12 beyond 10 UI).

An ideal CTLE was added in the model to see how much of the tail a single zero removes. The table below gives the ISI at the sampling phase that minimises it. The CTLE has one zero and two poles, and its boost is taken at 1 GHz over DC.

| Zero | Poles | Boost at 1 GHz | ISI sum | Beyond 10 UI |
|---|---|---|---|---|
| none | none | 0 dB | 0.53 | 0.19 |
| 500 MHz | 2 GHz, 4 GHz | 5.8 dB | 0.29 | 0.16 |
| 300 MHz | 1.5 GHz, 5 GHz | 9.1 dB | 0.33 | 0.14 |
| 200 MHz | 1.2 GHz, 5 GHz | 11.7 dB | 0.38 | 0.12 |

Every case stays above the 0.11 to 0.175 that finding R7 allows. With the eye of R7, outer level times (2/3 - 2 ISI), outer levels of 250 mV and an ISI sum of 0.29 leave about 22 mV by peak distortion, below the 50 mV row of the specification. The front end and the link model must be designed against this pulse response rather than the split-loss case.
