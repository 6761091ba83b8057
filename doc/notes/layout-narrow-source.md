# Sources of narrow devices left open

## What we saw
After the dummy fix the extraction still found five N-channel sources on nets of their own, one in
each conveyor, at the same place.

## Cause
MB5 is 0.25 um wide. For fingers under 0.3 um the kit's PCell draws dog-bone ends, and its Metal1
stripes start 20 nm above the active's bottom edge. The drawing script extended the source stripes
down to the source bar from the bottom edge of the active, which left a 20 nm gap on MB5.

## Fix
Source stripes overlap the PCell's stripes by 0.1 um, and the strip takes the active height from
the PCell's own Activ instead of from the device width.
