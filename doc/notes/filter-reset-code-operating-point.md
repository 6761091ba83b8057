# Reset-code operating point at fast

## What we saw
With the regulated copies in every conveyor, the filter bench at fast (schematic conveyors, extracted
section B, code 25 found by the search) solved its calibrated .ac in about a minute, by source
stepping after gmin stepping failed. The uncalibrated .ac that follows, at the reset code, ran past
the bench's 14 minutes (`signoff sim signoff/invel.toml filter --corner fast --samples 0`, 25 December
2026, on the conveyor of attempt 7). Typical and slow finished both.

## What we tried
Each on the reset-code deck alone, at fast, one ngspice thread:

| Change | Result |
|---|---|
| alter of the code sources after the first .ac (as the bench did) | gmin and source stepping failed, transient operating point past 14 minutes |
| a deck of its own at the reset code | the same |
| the code walked down from 25 one bit at a time, an operating point at each | 25 solved, the next failed into the transient operating point |
| gminsteps and srcsteps at 100, itl1 at 400 | transient operating point, stopped after 8 minutes |
| .nodeset of every section node at vcm | transient operating point, stopped after 3 minutes |
| rshunt 1e9 instead of 1e10 | solved by source stepping, 73 s in all |

## Fix
The top-level decks shunt every node by 1 Gohm (`.option rshunt=1e9` in invel/bench.py), and the
reset code runs as a deck of its own. The shunt draws about 1 nA a node, which is 0.1% of a coefficient
copy's 1 Mohm and shifts section B's Q by well under 0.01%.

The same operating point costs time at slow as well. The model bench at slow (`signoff sim
signoff/invel.toml model --corner slow`, main at 48ef3a0) wrote its .ac three minutes after its top
deck started and then ran past the bench's 6 minutes in its .noise. The model and noise benches now
have 12 minutes.

## A shunt that finds every operating point
The 1 Gohm shunt did not hold. In the sign-off run of .ci/run on a clean clone at commit 0b5cbab the
filter bench's calibrated deck at fast (code 25, final section resistors) failed gmin and source
stepping and then the transient operating point ("timestep too small") after 11 minutes. The same
deck alone, one thread each:

| Shunt | Result |
|---|---|
| 1e9 (the sign-off run) | transient operating point failed after 11 minutes |
| 1e9 with gmin at 1e-10 | transient operating point, stopped after 4 minutes |
| 3e9 | found by source stepping, about 2 minutes |
| 1e10 | found by source stepping, about 2 minutes |

Whether source stepping lands depends on the shunt alone, so the top decks' small-signal runs (filter,
reset code, noise and the model's transistor sweep) now go through `bench.run_top`, which tries
3e9, 1e9 and 1e10 ohm in turn with 10 minutes a try and prints which one found the operating point.
The filter, noise and model benches get 40, 25 and 30 minutes for the worst case of their tries.
The whole bench keeps one try at 3e9. The hd3 bench kept one try as well until, on the compensated copy
boosters, its deck at typical failed into the transient operating point at 3e9 (sign-off run of .ci/run
on a clean clone at commit 334c7c1); hd3 and the settle bench's pulse now go through run_top with
20 minutes a try.

The whole bench's transient grew with the new conveyor as well: at slow it took about 19 minutes of
its 25 in the sign-off run at commit 2c779bc. Its deck now has 40 minutes and the bench 45, so a
slower machine does not turn the run into a time-out.
