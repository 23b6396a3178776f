# Kick bench: clock edges counted from the start

## 1. Failure

With the extracted slicer3 the kick bench at tt ended in "a measure found no window". At two of its seven pad settings the third rise of each clock at the slicers was not found.

## 2. Cause

The bench found its windows by counting clock rises from the start of the transient. At those settings the operating point left each buffered clock above VDD/2 at time zero, so the first edge was no rise, the second counted rise was the third edge, and the third counted rise fell after the end of the run. The operating point needed gmin stepping at those settings.

## 3. Fix

Each window's edge is now sought as the first rise after its source's own edge (0.5 ns plus one period an edge, and half a period more for the 180 degree phase), which does not depend on the state at time zero. The windows found are the same as before at every setting where the old count worked (edges at 1.59, 2.59, 2.09 and 3.09 ns at tt). The kick with the extracted slicer3 is 2.43 mV at tt and 2.64 mV at ff_cold (`signoff sim`), and 2.03 to 2.64 mV over the four corners in CI's clean-clone run at commit 9613fc6.
