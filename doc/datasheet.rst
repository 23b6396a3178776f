=====================================
Empyx 2 GBd PAM4 receive lane
=====================================

1. Description
==============

Empyx is one PAM4 receive lane at 2 GBd (4 Gb/s) for the host-facing electrical side of an optical-module retimer, in IHP SG13G2 1.2 V CMOS. The line is AC coupled on the host board, so the lane sets its own input common mode. A split termination passes half of the signal current into two common-gate legs. A common-source CTLE with rppd and cap_cmim degeneration adds gain and high-frequency peaking, and a PMOS mirror takes the difference of the two legs into an rppd load. One single-ended signal (SIG) therefore reaches the slicers with the common mode already cancelled, which is the current-mode receiver of "A Low-Swing Differential Signaling Scheme for On-chip Global Interconnects" (section III.B) carried over to a board channel.

Three threshold preamps, one for each threshold of a resistor-string DAC centred on VZERO (the output of a 1/8-width replica of the front end at zero input), amplify SIG less the threshold into a differential pair at a common mode near 0.8 V. Each input stage suits its own level: a PMOS pair at LO, an NMOS pair at HI, and at MID a compensated divider of 0.75 into a PMOS pair, because at ss_cold no tailed pair works between about 0.42 and 0.72 V. Six identical NMOS-input StrongARM slicers with an SR latch and a sign-and-5-bit capacitive trim, three a phase at half rate, sample the preamp outputs. Every decision passes a latch transparent while its own clock is low, and each 180 degree decision a second one transparent while CK0 is low, so all six demux inputs change after CK0 falls. Six CMOS 1:4 demuxes clocked from one divider deliver 24 bits every 4 ns.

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
     - decisions at 250 Mb/s: D[4k+3:4k] from demux k (k = 0 to 5: 0 degree LO, MID, HI, then 180 degree LO, MID, HI), D[4k] the earliest slot, and in each slot the 180 degree decision is the earlier symbol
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

The far end swings 800 mVppd into the matched load, so the outer PAM4 levels are +-400 mV differential at the pads. At SIG the zero-input level lies between 0.52 and 0.55 V and the outer levels 228 to 261 mV from it at DC (afe_dc bench). The thresholds are

.. math::

   V_{TH,HI} = V_{ZERO} - 40\,\mathrm{mV} + 5\,\mathrm{mV} \cdot CODE_{HI}, \quad
   V_{TH,MID} = V_{ZERO} - 160\,\mathrm{mV} + 5\,\mathrm{mV} \cdot CODE_{MID}, \quad
   V_{TH,LO} = V_{ZERO} - 275\,\mathrm{mV} + 5\,\mathrm{mV} \cdot CODE_{LO}.

PAM4 uses the Gray map 00, 01, 11, 10 from the lowest level up, so the MSB is the MID decision and the LSB is the LO decision exclusive-or the HI decision.

3.2 Clocks
----------

CK0 and CK180 come from the bench with real edges through 50 ohm (24 ps from 10 to 90 %, as a 30 ps linear ramp gives). The bench transmitter's edges take 60 ps from 10 to 90 %. Both have tanh edges rather than the corners of a PULSE or PWL source, because ngspice restarts its time step at every corner and the lane's transients then run about a quarter slower. There is no CDR yet, so the bench places the clock where the link model's vertical margin is largest on the full-swing pulse of that corner (section 5.1). Each phase is placed from its own buffer delay, and a dummy gate load on the 180 degree buffer matches the divider and retime latches that the 0 degree buffer drives, so the two delays agree within 0.2 ps. The sampling instant of each slicer, referred to SIG, holds its preamp's delay as well as the StrongARM's own aperture, so the lane bench measures all six instants at the corner with a swept square wave through the channel and places each phase so that the mean of its three instants falls on the model's instant. The spread of one phase's three instants is judged by its own row (at most 20 ps) and never stops the lane, which runs and counts its bits at every corner. Each slicer decides while its clock is high and holds the decision in an SR latch. Every decision then passes a retime latch transparent while its own clock is low, and each 180 degree decision a second one transparent while CK0 is low, so all six demux inputs change a latch delay after CK0 falls, whatever the slicer's decision time. The divider makes CK2 and CK4 from the buffered CK0, and CK4 leaves the lane as CK250.

3.3 Idle and wake
-----------------

With IDLE high every tail, every CG gate and both clock buffers are off, while bias_gen, the idle keeper, thr_dac and the load of zero_replica stay on. The keeper holds each pad at its active level, so the coupling capacitors stay charged and the lane resumes without retraining, because trims and codes are held outside the lane. In idle an idle-only leg from VZERO feeds the replica's NMOS mirror diode, so VZERO rests within about 10 mV of its running level, and the thresholds are within one LSB of their final levels 6.2 ns after wake at tt, 6.7 ns at ss_hot, 11.7 ns at ss_cold and 8.7 ns at ff_cold (thr_dac bench). The divider keeps its phase through idle, so RSTB is pulsed only at the first bring-up. The lane bench solves its operating point in idle with RSTB already high, sends data from before IDLE falls, and releases IDLE 5 ns into the run. Wake is the time from IDLE crossing VDD/2 to the arrival on D[23:0] of the first symbol after which every symbol is right to the end of the check, with D aligned by the clock count and the demux pipeline, never searched after wake. The time of the same point at the slicers and each phase's clock restart are printed beside it.

The front end's share of the wake budget is 20 ns at the slow corners, and it is judged with data through the channel from before EN rises. By then the four level means at SIG must be within 5 mV of their settled values and each eye at SIG, over every symbol that follows, within 10 % of its settled height. Each sample is compared with the settled sample at the same position of the PRBS7 period, so the ISI cancels. The CTLE and preamp tails take charge from VBN as their channels form at wake, and bias_gen restores VBN through two diode branches at one current density, so the level means settle in about 11 ns at the slow corners.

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
     - split shunt, rppd series legs, common-gate legs and idle keeper
     - 6.07
     - 6.1
   * - cg_bias
     - 6
     - 1/8 replica leg for the CG gate bias
     - 0.35
     - 0.4
   * - ctle
     - 6
     - NMOS pair, 610 ohm with cap_cmim degeneration, zero near 210 MHz
     - in mirror_diff
     - 4.0
   * - mirror_diff
     - 12
     - PMOS difference mirror into an rppd and rsil divider load
     - 5.90 (with the ctle)
     - 2.0 (6.0 with the ctle)
   * - zero_replica
     - 32
     - 1/8 replica of the signal path at zero input, VZERO, idle-only leg into the NMOS mirror
     - 1.35
     - 1.5
   * - bias_gen
     - 10
     - constant-gm bias with long-channel loads, two tail-bias diode branches, keeper bias
     - 0.33 (afe_dc bench)
     - 0.5
   * - thr_dac
     - 875
     - 110-step rppd string with one current, its bottom servoed to VZERO, three 6-bit windows of two-level tap selection, biased through idle
     - 0.34
     - 1.0
   * - thr_preamp_lo, thr_preamp_mid, thr_preamp_hi
     - 17, 17, 12
     - continuous-time preamps with a CAL switch at the input, PMOS pair (LO), divider into a PMOS pair (MID), NMOS pair (HI)
     - 1.30 (preamp bench, three)
     - 1.1
   * - slicer (6)
     - 74 each
     - NMOS StrongARM, SR latch on the NAND devices next to ground, sign-and-5-bit MOS-gate trim on the integrating nodes
     - 1.08 (slicer bench, six at 0.18)
     - 1.5
   * - clk_buf (2)
     - 32 each
     - gated clock buffer, gate retimed on the falling edge
     - 0.90
     - 1.5
   * - retime_latch (9)
     - 12 each
     - latch transparent while its clock is low, one behind every slicer and a second behind each 180 degree slicer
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
     - 0.09
     - shared 3.0

The lane holds 2,082 transistors, with the two of the clock dummy load. The preamp and slicer powers come from their block benches at tt. The other powers come from the supply meters of the double-tail lane's run at tt at commit 16b40c6, averaged while the lane ran, because the lane's own supply meters at 09c1152 have not yet been read into this table (section 5).

4.1 slicer3 layout
------------------

The three slicers of one phase with their trim (slicer3) are drawn by ``layout/slicer3.tcl`` in Magic from the kit's generators, and ``make layout`` builds them (picture below, ``make layout-plot``). Each slicer is one row of devices under a routing channel of Metal3 tracks, one a net, reached by a Metal2 riser from every terminal. The input pair is interleaved (ABABAB) and the latch pairs are drawn ABBA, both between dummies, and the trim capacitors of the two sides are interleaved bit by bit. The tracks of each pair of nets run on equal spans between like neighbours, and the risers of a paired net are carried on to the partner's track, so that both nets see the same coupling. The lane, kick, clk_buf and thr_dac benches simulate the extracted slicer3. The slicer and offset benches place the schematic slicer, because the specification judges the residual offset on a schematic block bench. The table gives the layout's figures (``signoff run signoff/slicer3.toml`` in CI's clean-clone run at commit 9613fc6, extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 197.2 x 94.2 µm, 18,578 µm²
   * - DRC (kit's KLayout deck) and LVS (Magic and netgen)
     - no error, match
   * - Extracted devices and coupling capacitors
     - 468 and 1,727
   * - Wiring capacitance, every net of the three slicers
     - 2,245 fF
   * - Wiring on DP, DN, XA and XB of one slicer
     - 35, 35, 35 and 34 fF
   * - Wiring on INP and INN of one slicer, on the clock of three
     - 7.7, 6.5 and 45 fF

.. image:: slicer3_layout.png

The wiring on the integrating and latch nodes is about as large as their devices' capacitance, and the extracted slicer3 decides in 627 ps at tt against 326 ps for the schematic in the slicer3 bench (``signoff run signoff/slicer3.toml`` at commit 689050a, extracted slicer3 among schematic neighbours, and commit ba1e118, schematic), so that row stands in ``signoff/pending`` (doc/notes/slicer3-layout.md).

5. Electrical characteristics
=============================

The figures below come from CI's clean-clone run of ``signoff run signoff/empyx.toml`` at commit 2114ced where it gave them, and otherwise from the ``signoff sim`` run named in the last column. Every transistor figure in this table is simulated on the schematic with estimated wire loads, because the run at 2114ced came before slicer3 was drawn, and the link model's figures are estimates. The lane ran and counted its bits at all four corners. With the extracted slicer3 (CI's clean-clone run at commit 9613fc6) the lane again carried 144 symbols without error at every corner, with its smallest eye at 92.3 mV (ss_hot) and 88.7 mV (ss_cold), 408 to 448 ps of capture margin and 4.76 pJ/bit at tt, and the kick at SIG was 2.03 to 2.64 mV (extracted slicer3, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Value
     - Corner
     - Source
   * - PRBS7 bit errors on D[23:0]
     - 0 in at least 127 symbols
     - 0 in 144 symbols at each of tt, ss_hot, ss_cold and ff_cold
     - every corner
     - schematic lane
   * - Mismatches of the logic's own PRBS7 checker on D[23:0] (design review)
     - 0 in at least 127 symbols
     - 0 in 144 symbols at tt and ss_hot and 0 in 128 at ff_cold (lane bench at commit 3483105), 0 in 144 at ss_cold (the D[23:0] words of the lane run at commit db07905 through the logic of commit e8be0df)
     - every corner
     - extracted slicer3 lane, logic in Icarus
   * - Smallest eye at SIG
     - at least 50 mV
     - 106.2 mV (tt), 92.0 mV (ss_hot), 88.3 mV (ss_cold), over the 144 symbols of the bit count
     - tt and slow
     - schematic lane
   * - Energy per bit
     - at most 8 pJ/bit
     - 4.56 pJ/bit
     - tt
     - schematic lane
   * - Wake on D[23:0]
     - at most 50 ns
     - 14.2 ns (tt), 14.3 ns (ss_hot), 20.3 ns (ss_cold)
     - slow
     - schematic lane
   * - Model against lane, smallest eye
     - at most 20 %
     - 0.8 % (tt), 3.1 % (ss_hot), 2.2 % (ss_cold), 0.8 % (ff_cold)
     - every corner
     - model and schematic lane
   * - Demux capture margin in the lane
     - at least 300 ps
     - 436 ps (tt), 409 ps (ss_hot), 410 ps (ss_cold), 447 ps (ff_cold)
     - every corner
     - schematic lane
   * - Spread of one phase's sampling instants
     - at most 20 ps
     - 14.25 ps (tt), 3.75 ps (ss_hot), 20.0 ps (ss_cold), 25.25 ps (ff_cold)
     - every corner
     - schematic lane, aperture run
   * - Preamp output eye referred to SIG, shortfall against SIG's eye
     - at most 10 % (design review)
     - 50.5 % (tt), 36.5 % (ss_hot), 33.6 % (ss_cold), 55.2 % (ff_cold)
     - every corner
     - schematic lane
   * - Fitted model's residual at the sampling instant
     - at most 3 mV rms (design review)
     - 0.47 mV (tt), 0.91 mV (ss_hot), 1.51 mV (ss_cold), 0.33 mV (ff_cold)
     - every corner
     - model fit on a schematic data run
   * - CTLE boost at 1 GHz over DC
     - at least 6 dB
     - 6.12 dB (ss_hot), 6.24 dB (ss_cold)
     - slow
     - schematic, ctle bench
   * - Leg delay difference to SIG
     - at most 20 ps
     - 3.0 to 7.9 ps
     - every corner
     - schematic, afe_legs bench
   * - Preamp gain, bandwidth
     - at least 1, at least 1.5 GHz
     - 1.14 to 1.42, 1.60 to 1.97 GHz
     - every corner
     - schematic, preamp bench
   * - Preamp CAL path spread
     - at most 5 ps
     - 1.4 to 3.9 ps
     - every corner
     - schematic, preamp bench
   * - Preamp output common mode
     - 0.7 to 0.9 V
     - 0.747 to 0.871 V
     - every corner
     - schematic, preamp bench
   * - Slicer decision time for 2 mV at SIG
     - at most 300 ps
     - 291 ps (tt), 393 ps (ss_hot), 397 ps (ss_cold), MID and LO wrong at codes 16 and 31 after a low partner decision (ff_cold)
     - every corner
     - schematic, slicer bench
   * - Slicer trim LSB at SIG, range
     - at most 3 mV, at least 22.5 mV
     - 1.28 to 1.88 mV, 29.5 to 39.8 mV
     - every corner
     - schematic, slicer bench
   * - Residual slicer offset after trim, 8 seeds
     - at most 10 mV
     - 2.10 mV (tt), 1.65 mV (ss_hot), 3.19 mV (ss_cold), 1.97 mV (ff_cold)
     - every corner
     - schematic, offset bench
   * - Raw slicer offset, 8 seeds
     - none
     - 25.3 mV (tt), 23.3 mV (ss_hot), 17.7 mV (ss_cold), 27.4 mV (ff_cold)
     - every corner
     - schematic, offset bench
   * - Kick at SIG through the preamps
     - at most 3 mV (design review)
     - 2.71 mV (tt), 2.28 mV (ss_hot), 2.47 mV (ss_cold), 2.89 mV (ff_cold)
     - every corner
     - schematic, kick bench
   * - Demux capture margin, decisions 150 and 480 ps after the clock
     - at least 300 ps
     - 448 ps (tt), 423 ps (ss_hot), 424 ps (ss_cold), 457 ps (ff_cold)
     - every corner
     - schematic, demux bench
   * - Threshold DAC INL under the preamps' load
     - at most 1 LSB
     - 0.18 LSB (ss_hot), 0.56 LSB (ss_cold), 0.08 to 0.09 LSB (tt, ff_cold)
     - every corner
     - schematic, thr_dac bench
   * - Thresholds within one LSB after EN rises
     - at most 20 ns
     - 19.5 ns (ss_hot), 18.1 ns (ss_cold)
     - slow
     - schematic, thr_dac bench with zero_replica
   * - Level means at SIG within 5 mV after EN rises, data through the channel
     - at most 20 ns
     - 11.4 ns (ss_hot), 11.2 ns (ss_cold)
     - slow
     - schematic, afe_wake bench
   * - Each eye at SIG within 10 % of its settled height after EN rises
     - at most 20 ns
     - 4.4 ns (ss_hot), 8.4 ns (ss_cold)
     - slow
     - schematic, afe_wake bench
   * - Vertical margin at 1e-12
     - at least 4 mV
     - 2.12 to 4.17 mV (ss_hot), -1.90 to 3.23 mV (ss_cold), 8 seeds each; 3.79 and 1.76 mV without mismatch
     - slow
     - model estimate
   * - Logic bench cases failed
     - 0 of at least 4
     - 0 of 48 (16 cases at three phases of CK250, logic bench at commit e8be0df)
     - none
     - logic on Icarus around the slicer model

The residual offset is the threshold at SIG left by the trim code nearer the crossing of one half, read at each slicer's working level with CAL low. The margin row runs the model bench on 8 mismatch samples at each slow corner, and each sample subtracts its own residual offset.

5.1 Link model and training
---------------------------

At each corner the lane and model benches measure the blocks themselves before the model is built. The first 21 cursors of the response come from a least-squares fit to a block run of transmitter, channel and the lane's front end with the preamps and slicers as SIG's load and the clocks held low, carrying one period of PRBS9 at full swing after a preamble of its own last 32 symbols. At every picosecond of the UI the fit takes the cursors h\ :sub:`-3` to h\ :sub:`17` and the seven second- and third-order products of the last two symbols, and the products of the two before them where an F test asks for them. PRBS7 cannot serve here, because at two bits a symbol it ties each symbol's magnitude to the symbol three before it. Beyond h\ :sub:`17` the cursors come from an AC run on a grid that resolves the coupling's 10 us time constant, scaled to join the fitted cursors.

Peak distortion takes, for each of the three eyes, every pattern of the symbols that the products span, with the pre-cursors and the cursors to 127 UI at their worst and the fit's largest residual charged to both edges. Beyond 127 UI the coupling's droop enters as baseline wander of random PAM4 data, in quadrature with noise and jitter. The margin of each eye is its height over two less Q(1e-12) times the root sum of squares of 1.5 mV of noise, 5 ps of jitter at that eye's own edge slope and the wander, less the worst residual offset. The sampling instant is the one with the largest margin of the smallest eye, and the lane places its clocks there. The scan at ss_cold is shown below (model estimate, no offset).

.. image:: margin_ss_cold.png

Before training, a run of the slicer deck (the afe, the preamps, both clock buffers, both slicer3 and the retime latches, with the threshold lines at their taps behind the DAC's tap resistance and reservoir) with SHORT and CAL high steps every slicer's trim through its trial codes inside one transient and finds the step at which its decision turns, and the model takes each slicer's raw offset from that step through the slicer model's trim law. The training logic then runs in Icarus on a model of the six slicers fed with SIG from the fitted response at the sampling instant over one PRBS7 period, the DAC step measured at the corner and those raw offsets. It goes from reset through WAKE, CAL, ADAPT and REFINE to RUN, and the lane runs with the trims that it leaves in its registers. The model's DAC is the string's own transfer, while the lane's threshold lines carry the preamps' load, so each trained threshold is moved to the code whose loaded level, measured at codes 0 and 63, lies nearest it. The same slicer deck gives each slicer's sampling instant, from a coarse sweep of a 1 GHz square wave and a fine one about each instant found.

6. Channel
==========

The bench channel is the project's own model of a host-board stripline pair with a connector at each end, not a standard's channel. It is an edge-coupled stripline of 0.835 m in an FR4-class laminate (εr 4.0, tanδ 0.020 at 1 GHz, Djordjevic-Sarkar), with 0.100 mm copper traces, 101 Ω differential at 1 GHz and 7.0 dB of differential loss at 1 GHz, of which the dielectric carries 44 %. It is built as a coupled RLGC ladder of 256 sections with skin-effect R-L branches and dielectric R-C branches, with a 1 nH and 0.35 pF connector at each end and 100 nF of coupling a side at the receive end. ``benches/channel.sp`` is generated by ``model/channel.py``, and its pulse response matches the inverse FFT of the model's own S21 within 0.11 % of the peak (``tests/test_channel.py``, model and ngspice AC of the ladder).

.. image:: channel_loss.png

The eyes at SIG of the tt and ss_cold lane runs are shown below.

.. image:: eye_tt.png

.. image:: eye_ss_cold.png

7. Logic
========

The training logic is synthesisable SystemVerilog in ``rtl/``, one module a file. CK250 runs the 2:1 stage, the thermometer-to-Gray decode and the PRBS7 checker, with a clock enable for the 125 MHz word. CLK_REF, 125 MHz and never gated, runs the registers, the sequencer, calibration and adaptation, so the lane can leave idle while CK250 is stopped. Counts cross between the domains by request and acknowledge through two-flop synchronizers, and every count is registered in CLK_REF when it returns. Each domain leaves reset through its own synchronizer. CK250 is inverted once at the root, so D[23:0] is captured by rising-edge flops on that inverted clock. The registers on the 32-bit bus are listed below.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0x00
     - CONTROL
     - [0] idle request, [1] restart (self-clearing), [2] checker loopback to prbs7_gen
   * - 0x04
     - STATUS
     - [2:0] state (0 START, 1 WAKE, 2 CAL, 3 ADAPT, 4 REFINE, 5 RUN, 6 IDLE, 7 FAIL), [3] checker locked, [4] trained
   * - 0x08
     - CAUSE
     - [5:0] slicers, [8:6] thresholds LO, MID, HI, [9] time-out, [14:12] failed step
   * - 0x0C
     - CODES
     - [17:12] HI, [11:6] MID, [5:0] LO, reset 41, 32, 22
   * - 0x10, 0x14
     - TRIM_0, TRIM_180
     - 18 bits each, slicer order LO, MID, HI
   * - 0x18, 0x1C
     - OPEN_0, OPEN_180
     - opening in codes, LO [5:0], MID [13:8], HI [21:16]
   * - 0x20
     - WINDOW
     - count window in CK250 cycles, reset 127
   * - 0x24
     - TIMEOUT
     - step time-out in CLK_REF cycles, reset 131,072
   * - 0x28, 0x2C
     - ERRORS, SYMBOLS
     - checker totals, read as zero until the first count window of RUN returns

After reset the sequencer runs WAKE, CAL, ADAPT, REFINE and RUN, and after idle WAKE and RUN with the codes kept. RSTB is pulsed only after reset, so the divider keeps its phase through idle. Calibration asserts SHORT and CAL with every threshold at its working code, and two binary searches find the lowest and highest trim at which a slicer's share of ones is one half. Each search keeps the code on either side of its crossing whose share lies nearer one half, and the trim is set midway. Adaptation balances the counts on either side of each threshold, and REFINE aligns the two phases of each level within one code, moving each phase's trim by one step for each half code between their eye centres, and flags a range narrower than 10 codes. A step that does not finish within its time-out ends in FAIL with its cause. Calibration and adaptation stop when the sequencer leaves their step, and no code or trim is loaded in FAIL. The logic bench on Icarus (``make logic``) runs sixteen cases around the slicer model at each of three phases of CK250 against CLK_REF. Among them are a slicer offset beyond the trim range, D[23:0] in the transistor lane's symbol order, a reset with no unknown output, a 30 mV offset whose trim strength differs between VZERO and its working level, offsets between two trim codes, a wake after idle, and a restart and a time-out in REFINE. The training trace of its bring-up case is shown below.

.. image:: training_trace.png

The logic goes through the kit's stock OpenROAD flow with platform ihp-sg13g2 (``make flow``, bench ``flow``), with CK250 at 4 ns and CLK_REF at 8 ns, each crossing bounded by one period of its receiving clock, an input delay of 0.10 to 0.50 ns on D[23:0] after the CK250 rise, and a derate of 0.95 early and 1.05 late on cell and net delays. The 0.10 ns minimum is an assumed hold bound and not the lane's timing. At the lane's pins D[23:0] can begin to change as early as the CK250 rise (doc/notes/flow-logic.md, section 2), which the hold slack of D covers, because the logic captures D on the CK250 fall. OpenSTA times the routed layout with its extracted parasitics at each Liberty corner alone. The flow bench, run by ``signoff sim`` at commit e8be0df, gave the figures below (4 threads on a machine shared with four lane runs, 1,196 s wall).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 °C)
     - Fast (1.32 V, −40 °C)
   * - Worst setup slack
     - 0.234 ns
     - 1.595 ns
   * - Worst hold slack
     - 0.259 ns
     - 0.078 ns

Detailed routing leaves no violation and no antenna violation. The core holds 10,184 cells, 961 of them flops, in 394,861 µm².

8. Open items
=============

Every row not yet met and every part not yet built is listed in ``signoff/pending``, which CI prints. The lane with the extracted slicer3 carries PRBS7 without a bit error over 144 symbols at all four corners, but the spread of the slicers' sampling instants, 29 ps at ss_cold and 31 ps at ff_cold, misses its own row of 20 ps. The eye at the preamps' outputs, referred to SIG, falls 39.4 to 53.7 % short of SIG's eye at its worst preamp, against 10 % (doc/notes/lane-preamp-eye.md). The slicers' kick at each clock edge is the largest part of it, and three recorded changes to the preamps' loads and currents came no closer than 25 to 40 % (doc/notes/thr_preamp-output-eye.md). The StrongARM decides in 291 to 397 ps against 300, and at ff_cold the MID and LO slicers' thresholds move with the other phase's decision. The margin at 1e-12 is under 4 mV at both slow corners, because the front end's ISI over 127 UI is larger than the plan allows. The drawn slicer3 decides in 627 ps at tt in its own bench against 300 (extracted, section 4.1), because its wiring adds about 35 fF to each integrating and latch node (section 4.1). The margin fault is not in place yet.
