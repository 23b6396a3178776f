# Lane: operating point and first steps stall

## 1. Failure

The lane transient stopped with "timestep too small" on the branch current of the zero_replica supply meter, first at 22 fs with the default current tolerance of 1 pA, then at 1.2 ns with 10 pA (lane bench, tt, schematic). At ss_cold the operating point of the front-end run failed source stepping and fell back to a slow transient operating point. The lane's operating point is solved in idle, where several gated nodes are held only by leakage.

## 2. Fix

Every deck of the lane bench sets a 10 Gohm shunt on every node and a 100 pA current tolerance (rshunt=1e10, abstol=1e-10), as afe_idle already did. Both are far below any current that a figure of the lane depends on. With them the tt transient passes the point where it stalled, and the ss_cold front-end run converges in its ordinary operating point.
