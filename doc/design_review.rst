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
     - built; headroom and current met, input resistance 89.4 ohm at ff_cold (unmet)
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
     - built; pads met (3.8 mV at worst); wake met at tt (13.8 ns) and unmet at ss_hot (81.4 ns) and ss_cold (81.3 ns), where single slicer decisions still fail about 80 ns after wake with the thresholds settled
   * - R4
     - A slicer trimmed at VZERO keeps a residual offset at its working common mode, and the two phases of a level share one threshold.
     - serious
     - Trim and read each slicer at its own working common mode, add REFINE after ADAPT, and choose the input pair for the whole threshold range.
     - offset bench at working common modes; cocotb case with common-mode dependent trim
     - pending (offset bench and logic)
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
     - pending (logic)
   * - R7
     - Outer levels of 150 mV at SIG leave a peak-distortion eye of 48 to 67 mV at the slow corners.
     - serious
     - Outer levels of 220 to 280 mV at SIG, with the front-end gain set by an rppd ratio.
     - ``afe_dc`` prints the outer levels (row ``r7_outer_levels``); ``lane`` prints the ISI ratio; ``eye_min_slow`` and ``margin_slow`` judge the eye
     - built; outer levels met at DC, eye unmet at ss_cold, margin pending with the model bench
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
     - built; met at tt (351 ps) and ff_cold (414 ps), unmet at ss_hot (218 ps) and ss_cold (162 ps), because the slicer decides 542 and 657 ps after its clock there
   * - S1
     - A 30 ohm short leaves 37 % of the signal at the pads when the far end keeps sending. A slicer with 50 mV of offset then has search edges at 31 and 69 mV, so the upper edge lies beyond the 62 mV trim range and bring-up stops in FAIL, although the slicer is within range.
     - serious
     - Bound the residual middle eye at SIG with the short closed, and widen the trim range by half of it at each end. A logic case runs calibration with data arriving and an offset near the limit.
     - ``afe_dc`` prints ``short_ron_ohm``; the bound and the logic case come with the offset bench and the logic
     - pending (offset bench and logic)
   * - S2
     - ADAPT counts both phases together, so when their offsets at the HI level differ by 12 mV a 55 mV eye shows only 43 mV (9 codes) and is flagged closed before REFINE can align the phases.
     - serious
     - Decide a closed eye at the end of REFINE, on each slicer's own range with an allowance for code rounding. ADAPT fails only where no valid code is found.
     - cocotb case with two phases whose offsets differ by 12 mV at the HI level
     - pending (logic)

2. The first transistor lane
============================

The first lane was reviewed at the netlist and waveform level at four corners. Its findings R10 to R22 are answered by the channel, model, slicer, logic and corner work, except R15, which is built and listed below. The lane's own decode fault, found while R15 was mended, is described in doc/notes/lane-thermometer-decode.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R15
     - In idle VZERO and the DAC string collapse, and after wake the thresholds ramp for the whole 100 ns run as the centre servo's integrator unwinds. The DAC bench drove VZERO from an ideal source and missed it.
     - serious
     - The DAC stays biased through idle with one current through its whole string and a servo on its bottom sink, zero_replica's load holds VZERO near its running level, and the tap selector is two levels of private subcircuits.
     - ``thr_dac`` bench with zero_replica and both slicer3 (rows ``dac_settle`` and ``dac_linearity``); ``wake_slow`` in the lane
     - built; dac_settle met (19.9 ns at ss_cold), dac_linearity met (0.35 LSB at worst); wake_slow met at tt, unmet at both slow corners for single late slicer decisions
