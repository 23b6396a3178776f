=====================================
Empyx 2 GBd PAM4 receive lane
=====================================

1. Description
==============

Empyx is one PAM4 receive lane at 2 GBd (4 Gb/s) for the host-facing electrical side of an optical-module retimer, in IHP SG13G2 1.2 V CMOS. The line is AC coupled on the host board, so the lane sets its own input common mode. A split termination passes half of the signal current into two common-gate legs. A common-source CTLE with rppd and cap_cmim degeneration adds gain and high-frequency peaking, and a PMOS mirror takes the difference of the two legs into an rppd load. One single-ended signal (SIG) therefore reaches the slicers with the common mode already cancelled, which is the current-mode receiver of "A Low-Swing Differential Signaling Scheme for On-chip Global Interconnects" (section III.B) carried over to a board channel.

Six slicers, three a phase at half rate, compare SIG with three thresholds from a resistor-string DAC that is centred on VZERO, the output of a 1/8-width replica of the front end at zero input. The 0 degree decisions pass a latch that is transparent while CK0 is low, so that both phases change together, and six CMOS 1:4 demuxes clocked from one divider deliver 24 bits every 4 ns.

2. Pins
=======

The pins of ``rx_lane`` are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - PADP, PADN
     - in
     - line input, AC coupled, 100 ohm differential
   * - CK0, CK180
     - in
     - 1 GHz sampling clocks, 0 and 180 degrees
   * - IDLE
     - in
     - 1 gates every tail, every CG gate and both clock buffers; the DAC and VZERO's load stay biased, and codes are kept
   * - SHORT
     - in
     - 1 closes cal_short across the pads for offset calibration
   * - RSTB
     - in
     - 0 clears the clock divider
   * - TRIM[35:0]
     - in
     - slicer trims, six bits a slicer (sign and magnitude): [5:0] 0 degree LO, [11:6] 0 degree MID, [17:12] 0 degree HI, [35:18] the same for 180 degrees
   * - CODE[17:0]
     - in
     - threshold codes: [5:0] LO, [11:6] MID, [17:12] HI
   * - D[23:0]
     - out
     - decisions at 250 Mb/s: D[4k+3:4k] from demux k (k = 0 to 5: 0 degree LO, MID, HI, then 180 degree LO, MID, HI), D[4k] the earliest
   * - CK250
     - out
     - 250 MHz word clock, the logic samples D on its falling edge
   * - VDD, VSS
     - supply
     - 1.2 V +-5 %

3. Operation
============

3.1 Levels
----------

The far end swings 800 mVppd into the matched load, so the outer PAM4 levels are +-400 mV differential at the pads. At SIG the zero-input level lies between 0.40 and 0.50 V and the outer levels about 220 to 280 mV from it. The thresholds are

.. math::

   V_{TH,HI} = V_{ZERO} - 40\,\mathrm{mV} + 5\,\mathrm{mV} \cdot CODE_{HI}, \quad
   V_{TH,MID} = V_{ZERO} - 160\,\mathrm{mV} + 5\,\mathrm{mV} \cdot CODE_{MID}, \quad
   V_{TH,LO} = V_{ZERO} - 275\,\mathrm{mV} + 5\,\mathrm{mV} \cdot CODE_{LO}.

PAM4 uses the Gray map 00, 01, 11, 10 from the lowest level up, so the MSB is the MID decision and the LSB is the LO decision exclusive-or the HI decision.

3.2 Clocks
----------

CK0 and CK180 come from the bench with real edges through 50 ohm. There is no CDR yet, so the bench places CK0 so that the slicers sample at the centre of the open span of the peak-distortion eye that the link model computes from the front end's own transfer at that corner. A slicer samples its input some tens of picoseconds after its clock crosses VDD/2, so the lane bench measures that aperture for each threshold at the corner (a step across the threshold moved 5 ps a clock cycle) and places the clock earlier by the mean of the three. Each slicer decides while its clock is high and holds the decision in an SR latch. The divider makes CK2 and CK4 from the buffered CK0, and CK4 leaves the lane as CK250.

3.3 Idle and wake
-----------------

With IDLE high every tail, every CG gate and both clock buffers are off, while bias_gen, the idle keeper, thr_dac and the load of zero_replica stay on. The keeper holds each pad at its active level, so the coupling capacitors stay charged and the lane resumes without retraining, because trims and codes are held outside the lane. In idle VZERO rests at its load's Thevenin level, 9 to 54 mV below its running level over the corners, and the thresholds follow it back within 20 ns of wake. The lane bench solves its operating point in idle and releases IDLE 5 ns into the run.

4. Blocks
=========

Each block is one subcircuit in ``analog/``, with the reason for each size beside the device. The table gives each block's transistor count and its supply power in the lane run at tt beside the budget.

.. list-table::
   :header-rows: 1

   * - Block
     - MOS
     - Function
     - Power at tt (mW)
     - Budget (mW)
   * - rx_pad
     - 0
     - ESD diodes and pad metal, 200 fF a pad with cal_short
     - 0.000
     - 0
   * - cal_short
     - 1
     - NMOS across the pads, 6.4 ohm at tt
     - (no supply pin)
     - 0
   * - cg_term
     - 6
     - 197 ohm shunt, 81 ohm series legs, common-gate legs and idle keeper
     - 6.16
     - 6.1
   * - cg_bias
     - 6
     - 1/8 replica leg for the CG gate bias
     - 0.35
     - 0.4
   * - ctle
     - 6
     - NMOS pair, 380 ohm with 2.65 pF degeneration
     - in mirror_diff
     - 4.0
   * - mirror_diff
     - 12
     - PMOS difference mirror into a 990 ohm divider load
     - 5.25 (with the ctle)
     - 2.0
   * - zero_replica
     - 31
     - 1/8 replica of the signal path at zero input, VZERO
     - 1.32
     - 1.5
   * - bias_gen
     - 8
     - constant-gm bias with long-channel loads, keeper bias
     - 0.18
     - 0.5
   * - thr_dac
     - 875
     - 110-step rppd string with one current, its bottom servoed to VZERO, three 6-bit windows of two-level tap selection, biased through idle
     - 0.34
     - 1.0
   * - slicer (6)
     - 53 each
     - double-tail comparator, NMOS and PMOS input pairs, SR latch, current trim
     - 1.53
     - 1.5
   * - clk_buf (2)
     - 32 each
     - gated clock buffer, gate retimed on the falling edge
     - 0.85
     - 1.5
   * - retime_latch (3)
     - 12 each
     - latch transparent while CK0 is low
     - 0.04
     - shared 3.0
   * - clk_div
     - 84
     - static divide by 2 and 4 of CK0
     - 0.29
     - shared 3.0
   * - demux4 (6)
     - 64 each
     - two C2MOS 1:2 stages, outputs aligned to CK4
     - 0.08
     - shared 3.0

The lane holds 1,833 transistors. The powers come from the supply meters of the lane run at tt in the run named in section 5, averaged while the lane runs.

5. Electrical characteristics
=============================

The figures below come from ``signoff run signoff/empyx.toml`` in CI's clean clone at commit fc4d996. Every transistor figure is simulated on the schematic with estimated wire loads. No figure comes from an extracted layout, and the link model's figures are estimates.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Value
     - Corner
     - Source
   * - PRBS7 bit errors
     - 0
     - 0 in 136 symbols (tt, ff_cold), 3 in 144 symbols (ss_hot), 5 in 144 symbols (ss_cold)
     - every corner
     - schematic lane
   * - Smallest eye at SIG
     - at least 50 mV
     - 41.2 mV (ss_hot), 9.2 mV (ss_cold), 48.6 mV (tt)
     - slow
     - schematic lane
   * - CTLE boost at 1 GHz over DC
     - at least 6 dB
     - 7.22 dB (ss_hot), 7.63 dB (ss_cold)
     - slow
     - schematic
   * - Receive energy
     - at most 8 pJ/bit
     - 4.09 pJ/bit
     - tt
     - schematic lane
   * - Idle exit to the first correct symbol
     - at most 50 ns
     - 81.4 ns (ss_hot), 81.3 ns (ss_cold), 13.8 ns (tt)
     - slow
     - schematic lane
   * - Model against transistors, smallest eye
     - at most 20 %
     - 3.6 % (tt), 23.3 % (ss_hot), 304 % (ss_cold), 14.5 % (ff_cold)
     - every corner
     - model and schematic lane
   * - Idle power
     - at most 1 mW
     - 0.75 mW
     - tt
     - schematic lane
   * - Differential input resistance
     - 90 to 110 ohm
     - 89.4 to 109.8 ohm
     - every corner
     - schematic
   * - Slicer decision time
     - at most 300 ps
     - 389 ps (tt), 657 ps (ss_cold)
     - every corner
     - schematic
   * - Threshold DAC INL about VZERO
     - at most 1 LSB
     - 0.05 to 0.35 LSB
     - every corner
     - schematic, thr_dac bench
   * - Thresholds within 5 mV after EN rises
     - at most 20 ns
     - 12.3 ns (ss_hot), 19.9 ns (ss_cold)
     - slow
     - schematic, thr_dac bench with zero_replica
   * - DAC step
     - 5 mV planned
     - 4.61 mV (ss_cold) to 5.13 mV (ff_cold)
     - every corner
     - schematic, thr_dac bench

The worst residual offset after trim, the margin at 1e-12 and the logic's rows are not measured yet, because the offset bench, the model bench and the logic are not built.

6. Channel
==========

The bench channel is the project's own model of a host-board stripline pair with a connector at each end, not a standard's channel. It is an edge-coupled stripline of 0.835 m in an FR4-class laminate (εr 4.0, tanδ 0.020 at 1 GHz, Djordjevic-Sarkar), with 0.100 mm copper traces, 101 Ω differential at 1 GHz and 7.0 dB of differential loss at 1 GHz, of which the dielectric carries 44 %. It is built as a coupled RLGC ladder of 256 sections with skin-effect R-L branches and dielectric R-C branches, with a 1 nH and 0.35 pF connector at each end and 100 nF of coupling a side at the receive end. ``benches/channel.sp`` is generated by ``model/channel.py``, and its pulse response matches the inverse FFT of the model's own S21 within 0.11 % of the peak (``tests/test_channel.py``, model and ngspice AC of the ladder).

.. image:: channel_loss.png

The eye at SIG of the tt lane run is shown below.

.. image:: eye_tt.png

7. Open items
=============

Every row not yet met and every part not yet built is listed in ``signoff/pending``, which CI prints. The training logic, the offset bench, the link model's margin bench, the drawn slicer3 and the OpenROAD flow of the logic are not built yet. Until the logic exists, the lane takes its thresholds from the front end's DC transfer at each corner and runs with every trim at zero.
