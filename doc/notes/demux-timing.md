# clk_div and demux4: clocking and timing

## 1. Design

clk_div divides the buffered 0° clock CK by 2 and by 4 with two static rising-edge flip-flops of kit devices. CK2 toggles on every CK rise. CK4 toggles on the CK rises at which CK2 falls, so every CK4 edge coincides with a CK2 fall. The slave latches are differential, and each output is two inverters behind the slave pass gates.

demux4 captures D on both edges of CK2. The bit taken on the CK2 fall passes a third latch, so both 500 Mb/s streams change together at the CK2 rise. The second stage samples those streams on both edges of CK4, 1 ns away from any change of its inputs. The paths of Q1 and Q0 carry a third latch, so all four outputs change together at the CK4 rise and the logic reads them at the following CK4 fall.

Each of the fifteen latches of demux4 is a C2MOS clocked inverter that stores on its output node, and Q2 and Q1 are taken through an inverter to restore the polarity. The cell contains 64 transistors.

The ports of clk_div are listed below.

| Port | Direction | Function |
|---|---|---|
| CK | in | 1 GHz 0° clock from clk_buf, about 14 fF at tt |
| EN | in | 1 = count, 0 = hold, sampled on the CK fall |
| RSTB | in | 0 = clear (CK2 = CK4 = 0), asynchronous |
| CK2, CK2B | out | 500 MHz and complement, to six demux4 |
| CK4, CK4B | out | 250 MHz and complement, to six demux4 (CK4 is also CK250 for the logic) |
| VDD, VSS | supply | 1.2 V |

The ports of demux4 are listed below.

| Port | Direction | Function |
|---|---|---|
| D | in | 1 Gb/s NRZ from a slicer or retime_latch |
| CK2, CK2B, CK4, CK4B | in | clocks from clk_div |
| Q3, Q2, Q1, Q0 | out | 250 Mb/s, Q0 the earliest bit, all changing at the CK4 rise |
| VDD, VSS | supply | 1.2 V |

## 2. Timing

The CK2 edges that capture D follow the CK rise by the divider delay t_div. When D changes t_D after the CK fall, the capture margin is the smaller of t_div − t_D + 500 ps and t_D + 500 ps − t_div. The 300 ps of design review finding R9 therefore holds while t_div and t_D differ by no more than 200 ps at the same corner. With the divider delays of section 4, t_D must lie between 105 and 502 ps at the slow corners, between 17 and 416 ps at tt, and below 356 ps at ff_cold.

Q(i) holds the bit that was captured (6 − i) ns before the CK4 fall at which the logic reads it. Q0 is therefore the earliest bit of the group and Q3 the latest.

## 3. Reset, enable and idle

RSTB low clears both flip-flops. The first CK rise after RSTB rises sets CK2, and the second sets CK4. A rise of RSTB close to a CK rise can move the first count by one CK period, which the word alignment of the PRBS checker absorbs. The bench releases RSTB while CK is low.

EN is sampled on the CK fall and holds both flip-flops on the same edge, so CK4 keeps toggling on CK2 falls after EN returns. The divider is static and keeps its phase while CK is stopped. Both were checked at tt in an uncommitted variant of the demux bench (schematic), with EN low for 5.7 ns and CK stopped low for 8 ns. After each pause CK2 and CK4 resumed from the state that they held, and every CK4 edge still fell within 60 ps of a CK2 fall.

demux4 loses its contents while the clocks are stopped, because every latch stores on a dynamic node. This is harmless because the word alignment discards the first words after wake. While the clocks run, no node holds for longer than 2 ns. With the clocks stopped for 8 ns and D toggling every 1 ns, no held node moved by more than 14 mV in 4 ns or 18 mV in 7.5 ns at ss_hot (uncommitted retention deck, schematic).

## 4. Results

The following figures come from the demux bench (schematic, signoff sim). D changes 189 to 208 ps after the CK fall, and nine groups of four bits are checked at each corner. The divider delay is the largest time from a CK rise to the next CK2 edge.

| Figure | tt | ss_cold | ss_hot | ff_cold | Requirement or budget |
|---|---|---|---|---|---|
| order_ok | 1 | 1 | 1 | 1 | 1 |
| capture_margin_ps | 476 | 397 | 393 | 421 | at least 300 |
| divider_delay_ps | 216 | 303 | 304 | 157 | t_D ± 200 |
| q_setup_ns | 1.75 | 1.65 | 1.63 | 1.82 | at least 1 |
| q_hold_ns | 2.17 | 2.24 | 2.25 | 2.12 | at least 1 |
| clk_div_power_mw | 0.261 | 0.231 | 0.231 | 0.293 | 0.6 at tt |
| demux_power_mw | 0.018 | 0.016 | 0.016 | 0.020 | 0.3 at tt |

The power of clk_div includes the charging of every clock pin of six demux4, the 60 fF of CK250 and 30 fF of wire on each clock line. The power of demux4 covers its own data path and its 25 fF output loads.
