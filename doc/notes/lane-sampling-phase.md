# Lane: sampling instant at the edge of the large-signal eye

## 1. Failure

The first lane run at tt (lane bench, schematic, 144 symbols compared) gave 115 bit errors. The clock was placed at the instant of the largest peak-distortion eye of the small-signal pulse response. The front end's pulse has a strong negative first post-cursor, so that instant sits where the post-cursor crosses zero, at the left edge of the eye. In the transistor run the eye at SIG was 27 mV at that instant, 52 to 61 mV at 15 ps later, and closed 15 ps earlier.

## 2. Fix

The lane script now places the clock at the middle of the span over which the peak-distortion eye is open, 20 ps later than its peak at tt. The small-signal pulse overstates the peaking of the large-signal response, and the centre of the horizontal opening is less sensitive to that than the peak.
