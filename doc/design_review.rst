==========================
Empyx design review record
==========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and a second reading of the plan added two cases on calibration and adaptation (S1 and S2). Each finding below names the test or run that covers it. Built means that the bench or row exists and runs in CI, and the status says whether its row is met in ``signoff run signoff/empyx.toml``; pending means that the part it needs is not built yet. Every unmet row and unbuilt part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A pure common-gate termination must carry about 4 mA a leg, which needs a gate near 1.35 V at ss_cold, above what a replica under a current source gives.
     - serious
     - Split termination: 200 ohm rppd across the pads, and in each leg about 75 ohm of rppd and 25 ohm of CG input, so a leg carries at most 2 mA on 2.5 mA of bias.
     - ``afe_dc`` bench: rows ``r1_headroom``, ``r1_cg_current`` and ``r1_input_resistance``
     - built; headroom, current and input resistance met at every corner (91.9 to 109.2 ohm)
   * - R2
     - With the first plan's bias the lane takes about 35 mW, 8.8 pJ/bit.
     - serious
     - Split termination halves the leg current, and the replica and CG bias shrink to 1/8 width, for a 24 mW budget.
     - ``lane`` prints each block's power beside its budget at tt, and ``energy_tt`` judges the sum
     - built; mirror_diff reads 5.3 mW against 2.0 because the ctle, which has no supply pin, draws its current through it
   * - R3
     - With every tail gated in idle, the 100 nF coupling capacitors drift to the leakage level and recover with a 10 us time constant after wake.
     - serious
     - An idle keeper in ``cg_term`` holds each pad at its active level, and the lane run solves its operating point in idle.
     - ``afe_idle`` bench: row ``r3_pad_idle``; ``lane`` starts from idle and ``wake_slow`` judges it
     - built; pads met (2.7 mV at worst); the earlier wake figure of 0.02 ns was an indexing artefact (R25), and wake is now measured on D[23:0] as given under R39
   * - R4
     - A slicer trimmed at VZERO keeps a residual offset at its working common mode, and the two phases of a level share one threshold.
     - serious
     - Trim and read each slicer at its own working common mode, add REFINE after ADAPT, and choose the input pair for the whole threshold range.
     - ``offset`` bench at each slicer's working level with 8 seeds (rows ``offset_residual`` and ``r21_offset_residual``); logic bench case 11, a 30 mV HI offset whose trim is twice as strong at HI as at VZERO
     - built; case 11 met (residual 1.2 mV against a 3.9 mV LSB); with the StrongARM slicers behind the preamps offset_residual is met at every corner over 8 seeds, worst 2.54 mV (tt), 1.64 mV (ss_hot), 1.66 mV (ss_cold) and 3.39 mV (ff_cold), a decision still settling at the read being read again before the next clock (offset bench, ``signoff sim`` at commits 8e477eb and 6d98963, schematic, doc/notes/slicer-offset-rail.md)
   * - R5
     - A majority vote with data arriving behind the short settles anywhere in the residual middle eye.
     - serious
     - Two binary searches find both edges of the one-half share, and the trim is set midway.
     - cocotb case with PRBS7 behind the short's on-resistance; ``afe_dc`` prints ``short_ron_ohm``
     - pending (logic); the on-resistance print is built
   * - R6
     - The share above a threshold always passes through its target, so a closed eye is never flagged.
     - serious
     - A range narrower than 10 codes flags the threshold.
     - cocotb case with the top eye closed by extra channel loss
     - built; met (FAIL in ADAPT with the HI cause bit)
   * - R7
     - Outer levels of 150 mV at SIG leave a peak-distortion eye of 48 to 67 mV at the slow corners.
     - serious
     - Outer levels of 220 to 280 mV at SIG, with the front-end gain set by an rppd ratio.
     - ``afe_dc`` prints the outer levels (row ``r7_outer_levels``); ``lane`` prints the ISI ratio; ``eye_min_slow`` and ``margin_slow`` judge the eye
     - built; outer levels met at DC and at full swing, eye_min_slow met; margin_slow unmet (-11.5 mV at ss_hot and -14.0 mV at ss_cold for the nominal sample, model estimate), where the part of the pulse beyond 127 UI takes 35 to 37 mV of the peak-distortion eye
   * - R8
     - Three 7-bit tap trees make the lane about 2,500 devices and push CI to 40 to 60 minutes.
     - minor
     - 6-bit windows, ``minutes = 45`` for the lane bench.
     - ``lane`` prints ``lane_cpu_s``; CI prints its wall time
     - built; the lane holds 1,833 transistors and its transient takes 750 to 1,110 CPU seconds a corner, four corners side by side
   * - R9
     - The demuxes capture the 0 degree decisions from a divided CK0, so the margin is 0 to 150 ps and its sign may differ by corner.
     - minor
     - Each 0 degree decision passes a latch transparent while CK0 is low.
     - ``lane`` prints ``capture_margin_ps`` (row ``r9_capture_margin``), and the PRBS check fails on a swapped order (``tests/test_lane.py``)
     - built; with the StrongARM chain and the retime latches of R28 and R40, 436 ps at tt, 408 ps at ss_hot and 411 ps at ss_cold (lane bench in CI's clean-clone run at commit 09c1152, schematic); not measured at ff_cold (R31)
   * - S1
     - A 30 ohm short leaves 37 % of the signal at the pads when the far end keeps sending. A slicer with 50 mV of offset then has search edges at 31 and 69 mV, so the upper edge lies beyond the 62 mV trim range and bring-up stops in FAIL, although the slicer is within range.
     - serious
     - Bound the residual middle eye at SIG with the short closed, and widen the trim range by half of it at each end. A logic case runs calibration with data arriving and an offset near the limit.
     - ``afe_dc`` prints ``short_ron_ohm``; the logic bench calibrates with data arriving and an offset at 0.9 of the trim range
     - logic case built and met; the bound on the residual eye is pending
   * - S2
     - ADAPT counts both phases together, so when their offsets at the HI level differ by 12 mV a 55 mV eye shows only 43 mV (9 codes) and is flagged closed before REFINE can align the phases.
     - serious
     - Decide a closed eye at the end of REFINE, on each slicer's own range with an allowance for code rounding. ADAPT fails only where no valid code is found.
     - cocotb case with two phases whose offsets differ by 12 mV at the HI level
     - built; met (the phases agree within 0.4 mV after REFINE)

2. The first transistor lane
============================

The first lane was reviewed at the netlist and waveform level at four corners, and the revised plan was read again (R18 to R22). Each finding is listed with the test or run that covers it. The figures come from the run named in the README's results. The lane's own decode fault, found while R15 was mended, is described in doc/notes/lane-thermometer-decode.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R10
     - The channel reaches 7 dB on a 6 cm line with 1,590 ohm/m of conductor resistance and 134 ohm differential, which is not a board.
     - serious
     - An edge-coupled stripline of 0.835 m from its geometry (FR4-class laminate, 0.100 mm copper, Djordjevic-Sarkar dielectric), 101 ohm at 1 GHz, 44 % of the loss in the dielectric, a connector at each end.
     - ``tests/test_channel.py``: impedance, loss, loss shares, pulse against the IFFT of the ladder's S21
     - built; met (101.2 ohm, 6.99 dB)
   * - R11
     - The model's pulse gives an ISI sum of 0.29 and a peak-distortion eye of 20.7 mV at tt over cursors -3 to +12 only.
     - serious
     - The physical channel, the CTLE retuned against it (zero near 210 MHz), and peak distortion over 2,000 UI.
     - ``afe_pulse`` prints the ISI sum to 127 UI; the lane and model benches print it over the whole tail
     - built; ISI sum 0.12 to 0.17 to 127 UI at the afe, 0.21 to 0.27 with the tail to 2,000 UI in the lane's model; margin pending
   * - R12
     - The small-signal pulse misplaces the clock by about 100 ps against the transistor eye.
     - serious
     - The first 20 UI of the model's pulse come from a full-swing transient of channel and afe, the tail from an AC run, and the lane places its clock at the model's largest margin on it.
     - ``afe_pulse`` rows ``r12_main_cursor`` and ``r12_post_cursor``; the lane prints both best phases; ``model_agreement``
     - built; cursors within 5.5 %, best phases 0 to 16 ps apart, agreement met at tt, ss_hot and ff_cold and unmet at ss_cold (43.0 %)
   * - R13
     - The slicer is a double-tail comparator with a current-sink trim, not the specified StrongARM with capacitive trim, and decides in 389 to 657 ps.
     - serious
     - StrongARM cells with capacitive trim and CAL, the pair type chosen for each threshold.
     - slicer bench at each slicer's working common mode and codes 0, +-16, +-31
     - built; six identical NMOS StrongARMs with SR latch and capacitive trim behind the threshold preamps of R24; slicer_delay unmet (see R24, doc/notes/slicer-strongarm.md)
   * - R14
     - Three slicers kick SIG by 15 mV inside the integration.
     - serious
     - Kick bench on slicer3 driven by mirror_diff, and neutralisation in the slicer.
     - ``kick`` bench with both slicer3 on the afe, row ``r14_kick`` (at most 3 mV at every corner)
     - built; the preamps keep the slicers off SIG, and the kick is 2.71 mV at tt, 2.27 mV at ss_hot, 2.47 mV at ss_cold and 2.89 mV at ff_cold (kick bench in CI's clean-clone run at commit 09c1152, schematic, doc/notes/slicer-kickback.md)
   * - R15
     - In idle VZERO and the DAC string collapse, and after wake the thresholds ramp for the whole 100 ns run as the centre servo's integrator unwinds. The DAC bench drove VZERO from an ideal source and missed it.
     - serious
     - The DAC stays biased through idle with one current through its whole string and a servo on its bottom sink, zero_replica's load holds VZERO near its running level, and the tap selector is two levels of private subcircuits.
     - ``thr_dac`` bench with zero_replica and both slicer3 (rows ``dac_settle`` and ``dac_linearity``); ``wake_slow`` in the lane
     - built; dac_settle met at both slow corners within one LSB (19.5 ns at ss_hot, 18.1 ns at ss_cold) with the three preamps as the load, once zero_replica's idle leg fed its NMOS mirror diode (doc/notes/thr_dac-wake-overshoot.md); dac_linearity met (0.18 LSB at ss_hot, 0.56 LSB at ss_cold) once the middle preamp's divider drew 0.5 µA instead of 5 µA from its line (doc/notes/thr_preamp-line-load.md); thr_dac bench, schematic
   * - R16
     - The SIG pull-down leaves saturation at ss_hot in the transient, and headroom was judged only at the cold corners.
     - serious
     - Wider mirror outputs, a third of the SIG load in rsil, and headroom judged at every corner on SIG's transient extremes.
     - ``afe_dc`` rows ``r1_headroom`` and ``r1_cg_current`` at every corner; ``afe_pulse`` rows ``r16_headroom_transient`` and ``r16_cg_current_transient``
     - built; met at every corner, 53.8 mV at ss_hot after the NMOS output mirror was widened against the preamps' load (doc/notes/afe-transient-headroom.md)
   * - R17
     - CKB0 also drives the divider and three retime latches, so the two phases are skewed.
     - minor
     - A matched dummy gate load and wire on CKB180, and each phase placed from its own delay.
     - the lane prints both clock delays
     - built; the two delays agree within 0.2 ps at every corner
   * - R18
     - An NMOS-input HI slicer cannot be calibrated at VZERO at ss_cold.
     - serious
     - A CAL input to each slicer that shorts its inputs to its own threshold.
     - offset bench through CAL; the logic asserts CAL in calibration
     - built; CAL now sits at each threshold preamp's input and ties it to its own threshold line (R24), and the offset bench and the lane's calibration run trim through it
   * - R19
     - A stop rule on small cursors throws the tail away, and a 1 MHz grid folds the coupling droop into the window.
     - serious
     - An AC grid that resolves the 10 us coupling, and peak distortion over 2,000 UI with the part beyond 127 UI printed.
     - ``tests/test_tail.py`` (a pulse with a known long tail); the lane prints ``isi_tail_ratio``
     - built; 0.074 to 0.091 of the main cursor lies beyond 127 UI
   * - R20
     - Trim range, LSB and the 300 ps decision conflict for a logarithmic capacitive trim.
     - serious
     - Range sized at 4.5 sigma of the raw offset, LSB at most 3 mV, 300 ps held over the range.
     - slicer bench at codes 0, +-16, +-31; offset bench
     - built; LSB 1.25 to 1.87 mV at SIG and range 29.3 to 39.7 mV at the four corners (slicer bench in CI's clean-clone run at commit 09c1152, schematic); slicer_delay unmet (R24)
   * - R21
     - At the allowed +-220 mV the eye budget misses the margin with every plan row met.
     - moderate
     - Outer levels of 240 mV or more at the slow corners, and a residual offset of at most 5 mV as a row of the project's own.
     - ``afe_pulse`` rows ``r21_outer_positive_slow`` and ``r21_outer_negative_slow``; ``offset`` row ``r21_offset_residual``
     - outer levels built and met (242.6 mV at ss_hot at worst); r21_offset_residual built and met at every corner over 8 seeds with the StrongARM slicers, worst 3.39 mV at ff_cold (offset bench runs of R4)
   * - R22
     - A 128-section ladder cuts off at 5.6 to 7.0 GHz on the physical line.
     - moderate
     - 256 sections, checked against scikit-rf's distributed line.
     - ``tests/test_channel.py`` compares the ladder's S21 with the distributed line's up to 8 GHz
     - built; met (0.18 dB to 2 GHz, 27.7 % of the loss at 8 GHz against a 30 % bound)

3. The lane at four corners
===========================

The lane at four corners was read at the netlist and waveform level, and a plain StrongARM was probed on the kit's models (R23 to R36). The revision that followed was read once more (R37 to R40). Each finding is listed with the test or run that covers it, and the figures come from the run named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R23
     - Peak distortion over the coupling capacitors' droop beyond 127 UI closes the margin on a run of 1,000 outer symbols that neither PRBS7 nor scrambled data holds.
     - serious
     - Peak distortion to 127 UI, and the part beyond it as baseline wander of random PAM4 data in quadrature with noise and jitter.
     - known-answer test of the wander term on a first-order high-pass tail; ``model`` bench, row ``margin_slow``
     - built; peak distortion runs to 127 UI and the droop beyond it enters as baseline wander (0.78 to 0.85 mV at the slow corners, model bench at commit 6113b6b, model estimate); margin_slow and margin_nominal_slow stay unmet for the front end's ISI, see R42 (doc/notes/model-fitted-response.md)
   * - R24
     - At ss_cold no StrongARM decides at the middle threshold, because any tailed pair is starved between about 0.42 and 0.72 V of input common mode.
     - serious
     - Three threshold preamps, one a threshold and shared by both phases, move every StrongARM to an NMOS-friendly common mode near 0.8 V.
     - ``preamp`` and ``slicer`` benches at every corner; ``slicer_delay``; ``kick`` and ``offset`` benches
     - built; preamp rows met at every corner (gain 1.14 to 1.42, bandwidth 1.60 GHz or more, output common mode 0.747 to 0.871 V); slicer_delay met at tt (290 ps) and unmet at ss_hot (384 ps) and ss_cold (386 ps), with MID unresolved at codes ±16 and ±31 at ff_cold (preamp and slicer benches in CI's clean-clone run at commit 09c1152, schematic), three attempts in doc/notes/slicer-strongarm.md
   * - R25
     - The wake figure of 0.02 ns came from a negative start index, so no wake had been measured.
     - serious
     - Data at the pads from before IDLE falls, and wake read from IDLE crossing VDD/2, with each phase's clock restart printed.
     - known-answer tests of the wake measure (``tests/test_bits.py``); ``wake_slow`` in the lane
     - built; the known-answer tests pass; wake on D[23:0] 24.2 ns at tt, 26.3 ns at ss_hot and 32.3 ns at ss_cold, 19.4 to 24.9 ns at the slicers (lane bench in CI's clean-clone run at commit 09c1152, schematic); not measured at ff_cold, where the lane refuses its placement (R31)
   * - R26
     - The double-tail slicer's trim steps by 41.6 mV and then 3 mV at MID at ss_cold, and its small pairs give raw offsets beyond 150 mV.
     - serious
     - Input pairs sized from the kit's mismatch coefficients, latch mismatch divided by the preamp gain, and a binary capacitive trim on the integrating nodes.
     - ``slicer`` bench trim sweep at each level and corner; ``offset`` bench with 8 samples
     - built; LSB 1.25 to 1.87 mV at SIG, range 29.3 to 39.7 mV, every listed step 0.78 to 1.18 LSB at the four corners once the slicer bench ran its 180 degree partners at the code under test and read the second decision (doc/notes/slicer-threshold-search.md); the full sweep of every code is ``make slicer-trim``, not run
   * - R27
     - mirror_diff's N side reaches SIG about 110 ps after the P side at ss_cold, which spreads the top level.
     - serious
     - A faster NMOS fold in mirror_diff, and a matched capacitor on the P-side diode node, so both legs see one extra pole set by a capacitance over a diode's gm.
     - ``afe_legs`` bench, row ``r27_leg_skew``; ``model_agreement``
     - built; met (2.9 to 7.8 ps at the four corners, against 35 to 59 ps before)
   * - R28
     - The 180 degree decisions reach the demuxes untimed, and a late decision leaves about 50 ps of capture margin.
     - serious
     - A retime latch behind every slicer, transparent while its own phase's clock is low.
     - ``r9_capture_margin`` in the lane; ``demux`` bench with early and late decisions
     - built; the demux bench gives 424 to 457 ps with decisions about 150 and 480 ps after the clock; in the lane 436 ps at tt, 408 ps at ss_hot and 411 ps at ss_cold (lane bench in CI's clean-clone run at commit 09c1152, schematic), not measured at ff_cold (R31)
   * - R29
     - Front-end benches load SIG with an ideal capacitor and drive the slicer through an ideal source.
     - moderate
     - SIG loaded by the three preamps in every front-end bench, and the slicer driven through its preamp from mirror_diff.
     - ``tests/test_frontend_benches.py``; the ``slicer`` bench
     - built; the front-end benches' preamps take their thresholds from a follower of VZERO behind the tap's resistance and reservoir, and the slicer, offset and kick benches from sources behind it, not from thr_dac itself, to keep the runs short
   * - R30
     - The lane trains with every raw offset at zero, so the calibration path has never run on transistors.
     - serious
     - The lane's training takes each slicer's raw offset from a block run through CAL at that corner.
     - the lane prints every trim and residual; ``make lane-mismatch``
     - built; the calibration run finds each slicer's turn within one trim step of zero at every corner without mismatch, and the lane's training takes it; with mismatch at ss_cold (``make lane-mismatch``, two samples, commit d3d4202, schematic) the calibration found trims of up to 14 steps and both lanes carried 144 symbols without error (doc/notes/lane-mismatch.md)
   * - R31
     - The clock is placed at the mean of apertures 100 ps apart, which explains the ss_cold bit errors.
     - serious
     - Identical StrongARMs behind matched preamps, each phase placed from its own apertures, and a placement refused when they spread by more than 20 ps.
     - row ``r31_aperture_spread`` in the lane
     - built; the lane prints each aperture and the spread, and places each phase's clock at the mean of its apertures (17.25 ps at tt, 5.5 ps at ss_hot, 19.25 ps at ss_cold and 25.75 ps at ff_cold, lane bench runs at commits 747d1d7, 1a43fd5 and 4d5ef53, schematic); since R41 the spread is a row of its own, unmet at ff_cold, and no longer stops the lane
   * - R32
     - After idle the sequencer skips WAKE and leaves the lane in reset, and the lane bench measured wake at the slicers.
     - serious
     - WAKE clears its count first, RSTB is pulsed only at the first bring-up, and wake is judged on D[23:0].
     - logic bench cases; ``wake_slow`` on D[23:0] in the lane
     - built; WAKE compares its count only after its first cycle, RSTB rises once after reset and stays high through idle, the lane bench keeps RSTB high and judges wake on D[23:0]; logic bench cases 4 and 12 pass at three clock phases and fail on the unrepaired logic (doc/notes/logic-training-repairs.md)
   * - R33
     - Calibration lands one trim step high, because the band about one half is narrower than a step.
     - serious
     - Keep the counts on both sides of the crossing and choose the code nearer one half.
     - logic bench case with a known crossing between two codes
     - built; each search keeps the counts at its last failed and passed code and takes the nearer one to one half; case 13 gives the nearer codes and case 1 residuals of both signs, both failing on the unrepaired logic (doc/notes/logic-training-repairs.md)
   * - R34
     - Calibration and adaptation keep running after a restart or a time-out.
     - serious
     - The sequencer aborts both engines on leaving a step, and FAIL freezes every code and trim.
     - logic bench cases counting loads after the event
     - built; the engines run only inside their own step and FAIL freezes every code and trim; cases 14 and 15 count no load after a restart or a time-out, and 10 values and 6 loads on the unrepaired logic
   * - R35
     - Reset leaves without synchronizers, a 72-bit count crosses unregistered, and each falling-edge flop has its own clock inverter.
     - moderate
     - A reset synchronizer in each domain, counts registered on their done, and one inverted capture clock.
     - the flow's slack and clock-tree report; logic bench at three clock phases
     - built; a reset synchronizer in each domain, returned counts registered in CLK_REF, one CK250 inverter at the root kept through the clock tree; the stock flow meets setup and hold at both Liberty corners with a 5 % derate (setup 0.186 ns slow, hold 0.095 ns fast, 0 routing violations, flow bench in CI's clean-clone run at commit 2114ced, doc/notes/flow-logic.md); logic bench at three phases of CK250
   * - R36
     - The logic bench cannot see R32 to R34.
     - moderate
     - A slicer model that obeys RSTB and passes data while CAL is low, with a case for each.
     - logic bench cases that fail on the unrepaired logic
     - built; the bench's lane stops CK250 while RSTB is low and passes data while CAL is low; each new case was run on the unrepaired logic and failed there (doc/notes/logic-training-repairs.md). The case of finding R5 with data arriving still equals the bring-up, because under CAL the model ties each slicer's input to its threshold
   * - R37
     - The middle preamp sits in the same dead band, where a complementary pair needs about 190 µm and 0.2 to 0.4 pF on SIG.
     - serious
     - Each preamp's input stage chosen for its level by bench evidence at ss_cold: a PMOS pair at LO, an NMOS pair at HI, and a compensated divider into a PMOS pair at MID. Gain of 1 or more suffices.
     - ``preamp`` bench at every corner, rows ``preamp_gain`` and others
     - built; a compensated divider of 0.75 into a PMOS pair at MID, a PMOS pair at LO and an NMOS pair at HI, chosen at ss_cold (doc/notes/thr_preamp-input-stage.md); the middle divider's threshold side is 1 Mohm, so it draws 0.5 µA from its line, and its tap is within 0.72 LSB of its final level from 20 ns after wake (row ``dac_mid_wake``, doc/notes/thr_preamp-line-load.md)
   * - R38
     - One transmission gate a side gives input time constants of 14, 45 and 54 ps, level-dependent.
     - serious
     - Each CAL switch chosen and sized for its level, so the three time constants agree within 5 ps.
     - ``preamp`` bench, row ``preamp_cal_spread``
     - built; met (1.5 to 3.8 ps at the four corners)
   * - R39
     - The wake row was defined twice, at the slicers and on D[23:0], and a literal reading passes by chance.
     - serious
     - Wake ends at the arrival on D[23:0] of the first symbol after which every symbol is right, with D aligned by the clock count and the pipeline.
     - known-answer tests, including a stream right by chance early; ``wake_slow``
     - built; known-answer tests of the measure in tests/test_bits.py, among them a stream right by chance early and a run that starts before the event
   * - R40
     - The 180 degree retime latch opens 12 to 26 ps after CKB0 rises, so its output changes 115 to 197 ps from the demux capture.
     - moderate
     - A second latch behind each 180 degree decision, transparent while CKB0 is low, so all six demux inputs change after CKB0 falls.
     - ``r9_capture_margin`` in the lane; ``demux`` bench
     - built; nine retime latches in rx_lane; the demux bench gives 424 to 457 ps and the lane 408 to 436 ps at tt, ss_hot and ss_cold (see R28)


4. The StrongARM lane
=====================

The StrongARM lane was read at the netlist level, its sign-off run repeated in a clean clone, and its notes and pending list read against the waveforms that they cite (R41 to R45 and R50). The revision that followed was read once more (R46 to R49). Each finding is listed with the test or run that covers it. Figures name their run, and every transistor figure is a schematic simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R41
     - The lane refused its clock placement at ff_cold, where one phase's apertures spread by 25.75 ps, so no lane row was measured there.
     - serious
     - Each phase's clock at the mean of its three apertures, and the spread judged by its own row, never as a precondition.
     - ``tests/test_lane.py`` prints every lane figure from synthetic waveforms with a 26 ps spread; the lane's rows at ff_cold
     - built; at ff_cold the lane carried 144 symbols without error, with 449 ps of capture margin and 0.9 % between model and lane, while r31_aperture_spread stays unmet at 26.25 ps (lane bench in CI's clean-clone run at commit 7796373, schematic)
   * - R42
     - The isolated pulse cannot follow the front end under data at ss_cold, so the model's eye was 40 % high and its instant 31 ps early.
     - serious
     - The first 20 UI fitted by least squares to a front-end run carrying one PRBS9 period at full swing, with the linear cursors and the products of neighbouring symbols, and the largest residual charged to the eye.
     - ``tests/test_fit.py`` and ``tests/test_fitted.py``; rows ``fit_residual``, ``model_agreement``, ``margin_nominal_slow`` and ``margin_slow``
     - built; fit residual 1.53 mV rms at ss_cold, 0.88 at ss_hot and 0.44 at tt; model_agreement met at every corner, 0.7 % (tt), 3.0 % (ss_hot), 2.3 % (ss_cold) and 0.9 % (ff_cold), against 40.2 % at ss_cold before; margin 3.79 mV at ss_hot and 1.76 mV at ss_cold without mismatch, unmet after three recorded attempts (lane and model benches in CI's clean-clone run at commit 7796373, model estimate, doc/notes/model-fitted-response.md)
   * - R43
     - The sign-off run took 106 of CI's 120 minutes before the lane at ff_cold, the flow and the layout were in it.
     - serious
     - The apertures and the calibration on a deck of the afe, preamps, clock buffers, slicers and retime latches, coarse then fine, with the trial codes stepped in one transient; the locked rows ordered lane, flow, model, offset; configurations run side by side.
     - each bench prints its CPU time; CI's clean-clone wall time in doc/notes/ci-runtime.md
     - built; CI's clean-clone run at commit 7796373 took 77 minutes in all, the lanes 33.6 to 37.0 minutes each with their apertures in 4.0 to 5.2, while the model bench stays over its budget (doc/notes/ci-runtime.md section 8); its apertures agree with the whole-lane method within 1.5 ps at ss_cold, and the stepped calibration differs from the bisection by one step on slicers whose decisions through CAL keep a memory of about one step (doc/notes/lane-slicer-deck.md)
   * - R44
     - No row judged the eye at the preamps' outputs.
     - moderate
     - The eye at each preamp's differential output, referred to SIG through its gain at the crossing, against SIG's eye at the same instants, held to 10 %.
     - ``tests/test_preamp_eye.py``; row ``r44_preamp_eye`` in the lane
     - built; unmet at every corner, the worst preamp 33.3 to 55.5 % short (lane bench in CI's clean-clone run at commit 7796373), because each output eye peaks 40 to 80 ps after the slicers' instants and the slicers' clock edges notch the outputs by 20 to 70 mV (doc/notes/lane-preamp-eye.md); three recorded attempts on the preamps' loads and currents gave at best 35.8 % (tt), 25.2 % (ss_hot), 25.6 % (ss_cold) and 39.8 % (ff_cold) and widened the aperture spread, so none was kept, and the slicers' kick notch is the largest term at every corner (lane bench at commit 6364707, doc/notes/thr_preamp-output-eye.md)
   * - R45
     - A slicer's 180 degree partner moves its threshold by about 3 mV at ff_cold.
     - moderate
     - Kick neutralisation, an equalising reset or a lower preamp output impedance, tried on the slicer bench at ff_cold.
     - ``slicer_resolution`` with the partner's last decision of each sign (``tests/test_slicer_bench.py``)
     - open; the third attempt (neutralising gates) cut the partner's effect from 8.9 to 0.45 mV at ff_cold but slowed ss_cold by 32 ps and failed HI there, so it was not kept; slicer_resolution is met at tt, ss_hot and ss_cold and unmet at ff_cold (slicer bench at commit f70244a, doc/notes/slicer-threshold-search.md)
   * - R46
     - Products of neighbouring symbols cannot see a symmetric slew limit, and a gate on the residual would stop the slow corners.
     - serious
     - Second- and third-order products of the last two symbols, and of the two before them where an F test asks for them; the residual a row of its own.
     - known-answer test of a symmetric slew limit taken up by the odd products; row ``fit_residual``
     - built; at ss_cold the odd products are the largest terms, and the F test keeps the second pair at every corner (model bench, doc/notes/model-fitted-response.md)
   * - R47
     - The run-time table did not add up to the measured parts.
     - serious
     - Budgets set from the measured parts; the margin fault acts on the nominal margin; configurations side by side.
     - bench CPU times and the CI run-time note
     - built in part; configurations run side by side and the margin fault is set to act on the nominal margin, but it waits for a met margin; a model sample took 7.8 to 11.0 CPU minutes in CI against 4 (doc/notes/ci-runtime.md section 8)
   * - R48
     - PRBS7 at two bits a symbol makes each symbol's magnitude a function of the symbol three before it, so a level term is no regressor.
     - serious
     - The fit runs on one PRBS9 period; the lane keeps PRBS7.
     - known-answer tests: PRBS7 with a level term refused as rank-deficient, PRBS9 recovers a known level term
     - built
   * - R49
     - Peak distortion dropped the fitted pre-cursors.
     - moderate
     - Pre-cursors h\ :sub:`-3` to h\ :sub:`-1` added at their worst.
     - known-answer test of the peak-distortion eye with a pre-cursor
     - built
   * - R50
     - The eyes were measured from 20 ns after wake while the front end still settled under data.
     - moderate
     - The eyes over the symbols of the bit count; the afe's wake bench with data through the channel; a second tail-bias branch in bias_gen so VBN recovers from the tails' wake charge.
     - rows ``afe_wake_levels`` and ``afe_wake_eye`` at the slow corners; ``eye_min_slow`` and ``model_agreement`` over the bit count
     - built; levels within 5 mV of their settled values 11.4 ns (ss_hot) and 11.2 ns (ss_cold) after wake, eye within 10 % 4.4 and 8.4 ns after (afe_wake bench, schematic, doc/notes/afe-wake-data.md); the smallest eye over the bit count is 91.9 mV at ss_hot and 88.2 mV at ss_cold (lane bench in CI's clean-clone run at commit 7796373)


5. The drawn slicer3
====================

The drawn slicer3 was read against its extracted netlist (the capacitance of each net and its largest couplings), and the slicer3 bench's waveforms were read at tt where its decisions failed. Each finding is listed with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R51
     - In the first drawing DN ran beside XA and the clock track beside XB alone, so every slicer decided the same way at 2 mV above and below its threshold (slicer3 bench at tt, extracted).
     - serious
     - Tracks ordered VSS, XA, DP, TAIL, DN, XB, VDD, INP, INN, VNW, CLK, and each riser of a paired net carried on to its partner's track.
     - ``slicer3`` bench with the trim at each slicer's trip code; the lane's calibration through CAL
     - built; DP and DN 34.7 and 34.5 fF, XA and XB 34.7 and 33.9 fF of wiring (Magic's extraction), and every decision of the slicer3 bench right at tt and ff_cold (``signoff run signoff/slicer3.toml``)
   * - R52
     - The gate riser of each input-pair unit ran 0.25 µm from a drain riser, coupling INP to DP by 2.6 fF, and the ports labelled at the cell's edge put 42 fF on INP and 122 fF on the clock.
     - serious
     - Pair units with the drain between two sources and the gate riser 0.9 µm away; ports labelled at their tracks' ends; clock straps beside the tail.
     - row ``r14_kick`` with the extracted slicer3 at every corner
     - built; INP to DP 0.42 fF, INP 7.7 fF, clock 45 fF for three slicers; kick 2.03 to 2.64 mV at the four corners (kick bench, extracted slicer3, CI's clean-clone run at commit 9613fc6)
   * - R53
     - The wiring on DP, DN, XA and XB (about 35 fF each, as much as their devices) nearly doubles the decision time, 627 ps at tt against 326 ps on the schematic.
     - serious
     - none yet; a second row with the latch PMOS, the resets and the SR latch's inputs beside the latch NMOS would shorten XA and XB
     - row ``slicer3_decision``; rows ``r9_capture_margin``, ``prbs_errors`` and ``eye_min_slow`` on the lane with the extracted slicer3
     - open, pending; the lane with the extracted slicer3 carried 144 symbols without error at all four corners with 408 to 448 ps of capture margin (lane bench in CI's clean-clone run at commit 9613fc6)
   * - R54
     - A trim capacitor's gate drawn on the wrong side's track would escape every bench that runs at trim code 0.
     - moderate
     - LVS against the schematic of slicer3 and slicer.
     - fault ``slicer3_trim_gate`` (``tests/faults/slicer3_trim_gate.patch``), caught by ``lvs``
     - built; caught
   * - R55
     - therm2gray took each slot's 0 degree decision first, but the lane delivers the 180 degree one first.
     - serious
     - The 180 degree decision first in therm2gray and the slicer model.
     - rows ``lane_checker_errors`` and ``lane_checker_symbols``, logic ``case16_lane_order``
     - built, met
   * - R56
     - The flow's 0.10 ns minimum delay on D[23:0] read as the lane's timing, but D can change at the CK250 rise.
     - minor
     - Documented as an assumed hold bound.
     - flow bench, hold slack of D
     - built; 1.753 ns at the fast corner
