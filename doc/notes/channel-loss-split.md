# Channel loss split and long ISI tail

## 1. Cause

The first channel reached 7 dB at 1 GHz on a 6 cm line by giving the conductor about 1,590 ohm/m at 1 GHz, 20 to 30 times what a copper stripline has. The pair was then 134 ohm differential at 1 GHz, and the conductor carried 6.8 dB of the 7 dB. Skin loss falls only as the square root of frequency, so that channel still lost 0.94 dB at 10 MHz and 2.56 dB at 100 MHz, and its pulse kept 0.19 of the main cursor more than 10 UI after it. No real board with 7 dB at 1 GHz has such a tail (finding R10 of "Design review of the Empyx plan").

## 2. Fix

The channel is now a copper stripline pair whose values come from its geometry (see the note "Channel stripline pair"). It needs 0.835 m for 7 dB at 1 GHz, and the dielectric carries 44 % of the line's loss there. The table below compares the two channels at the receiver pads (100 ohm with 200 fF a pad), with a 1 V open-circuit pulse of 500 ps sampled once a UI at its peak over a 200 ns window. The figures of the stripline come from the model at commit aaf784c, and those of the first channel from the note's earlier run of the 6 cm ladder.

| Quantity | 6 cm ladder | Stripline, 0.835 m |
|---|---|---|
| Differential impedance at 1 GHz | 134 ohm | 101.2 ohm |
| Loss at 10 MHz | 0.94 dB | 0.74 dB |
| Loss at 100 MHz | 2.56 dB | 1.61 dB |
| Dielectric share of the loss at 1 GHz | 3 % | 44 % |
| Main cursor | 0.322 V | 0.326 V |
| First post-cursor over main cursor | 0.14 | 0.18 |
| Sum of ISI magnitudes over main cursor | 0.53 | 0.42 |
| Part of that sum more than 10 UI after the main cursor | 0.19 | 0.03 |

Most of the remaining ISI lies in the first few post-cursors, where a CTLE zero can reach it. The front end and the link model must be retuned against this pulse response.
