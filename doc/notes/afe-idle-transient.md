# afe: transient stall from the idle operating point

## 1. Failure

The afe_idle transient starts from the idle operating point (EN = 0) and stalled in its first picoseconds, either with "timestep too small" on a supply branch or with a time step that fell to femtoseconds and ran for more than ten minutes. It first appeared at ss_cold and ss_hot. After a small netlist change it also appeared at tt, while the operating point itself converged at every corner.

## 2. Cause

In idle the tails, the mirror dividers and the SIG load are switched off, so several internal nodes (ctle sources, mirror diode nodes, NZ and SIG) are held only by subthreshold currents of order 1e-15 A. The Newton iteration at the first time steps then fails to meet the default 1 pA current tolerance next to the 100 nF coupling capacitors. A 1 GΩ resistor on almost any one of these nodes, a smaller coupling capacitor or a different maximum step each cleared the stall on its own, which points to numerics rather than to a circuit oscillation.

## 3. Workaround

Decks that start a transient from idle carry `.option rshunt=1e10 abstol=1e-10`, which adds 10 GΩ from every node to ground (at most 120 pA at 1.2 V) and sets the current tolerance to 100 pA. With both, afe_idle ran at all four corners in under 10 s each. rshunt alone was not enough at tt. The lane deck should carry the same options, because it also solves its operating point in idle.
