# Long folding sources broke the replica conveyor's input stage

## What we saw
The first sizing of the low-offset input stage for the replica conveyor used 14 x 2 um folding sources.
In a scratch run at the typical corner, X sat at 0.95 V against 0.64 V on Y, and the folding nodes
sat near 30 mV.

## Cause
The folding sources mirror the 4 x 0.5 um ib diode. At L = 2 um they carried about 9 uA instead of
70 uA, far less than the 30 uA each input device takes, so the pair and its folding nodes collapsed.

## Fix
The folding sources stay 28 x 0.5 um, at the length of the ib diode. The offset is cut in the pair
(18 x 2 um) and in the mirror (4 x 2 um) instead. The ccii bench gives 2.0 mV sigma over 20 samples
(`signoff sim signoff/invel.toml ccii --corner typical --samples 20 -j 3`), against 4.0 mV for the
first cut.
