# CCII bandwidth falls short of the 3 GHz budget

## What we saw
The error budget asks for about 3 GHz on each path, which keeps the phase of each path near 0.4 deg at
21.5 MHz. The ccii bench gives a Y-to-X phase of -6.6 deg at 21.5 MHz at the typical corner (-7.8 deg
slow, -5.9 deg fast) and abs(Z_X) of 61 to 87 ohm there, against 12 ohm. The Y-to-X response droops to
about -2.9 dB near 250 MHz and peaks by 2.8 dB near 700 MHz, so the -3 dB figure jumps between 0.2 and
0.9 GHz from run to run and the phase at 21.5 MHz is the figure to use.

## Cause
With a Miller-compensated two-stage loop the phase at 21.5 MHz is close to f/f_u, and f_u can be at
most about half of the output pole G_o/C_x. With C_x of 100 fF (50 fF of wire plus the pair's gate and
the cascode drains) and G_o of 1.5 mS at 40 uA idle, that pole is near 2.4 GHz, so f_u stays below
about 1.2 GHz even with ideal internal nodes. A 3 GHz f_u needs G_o near 4 mS, which is about 150 uA
idle in each of the three output branches and breaks the 500 uA budget. The folded-cascode nodes and
the two-node pull drive then bring the usable crossing down to 0.13 to 0.25 GHz at the worst bias point.

## What would help
- A follower whose X node is driven by a fast local loop (a flipped voltage follower, with a slow loop
  that removes its Vgs offset) instead of a two-stage loop.
- Fewer devices hanging on the pull gate `g`, for example smaller z copies at a scaled current, which
  the current-gain budget does not allow today.
- If neither fits, the filter must predistort about 20 deg of summed loop phase in section B at the
  typical corner, which the present budget does not cover.
