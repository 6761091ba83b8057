# Miller capacitor left open after a resize

## What we saw
After the conveyor's Miller capacitor grew from 13 to 16 um, the extraction found net a without its
capacitor, and the deck flagged a TopMetal1 notch at the capacitor's edge.

## Cause
The kit's cmim PCell draws TopMetal1 0.035 um outside a small MIM but 0.44 um inside a large one.
The script's TopMetal1 strip from the TopVia1 island ended 1 um past the MIM edge, which reached the
plate of the 13 um capacitor and stopped 40 nm short of the 16 um one.

## Fix
The strip now runs to the centre of the MIM, whatever its size.

## Bottom plate out of reach
When the channel pitch went from 0.5 to 1 um, the tracks of a and cz ended up 14 um apart in the
conveyor's channel, beyond the 13 um capacitor, and its bottom plate lost cz. The two plates of a
MIM now take neighbouring tracks, and the script stops with a message if they can't both reach.
