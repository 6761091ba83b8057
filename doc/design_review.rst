Design review
=============

The plan was reviewed before any design work, in three passes: ordinary operation, limits and corners,
and budgets. A second reading of the plan against the specification added four cases. The table keeps
each finding with its failing case, the fix we made, and the bench that covers it now, with the figure
of its latest run. Figures are from the schematic at the typical corner unless a corner is named. The
runs are named as ``signoff sim`` (one bench, one corner, no mismatch samples) or ``signoff run`` (the
whole configuration).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, figure now
   * - 1
     - CCII 2 drove R2 and R16 together and carried up to 109 uA peak in section B, against a conveyor
       sized for 50 uA.
     - serious
     - A fifth conveyor per section (CCII 0) drives R16. One ccii is sized for 70 uA peak.
     - filter bench, peak X current of each instance from .ac: largest is B's CCII 2, 58 uA at
       typical and 61 uA at slow (``signoff run``). hd3 bench: -58.5 to -53.2 dBc over the corners (sign-off run of .ci/run at commit ba7e5c2).
   * - 2
     - z output resistance of 200 kohm lowered section B's Q from 3.04 to 2.48, which the replica
       cannot see.
     - serious
     - Cascoded z copies, and the typical residue taken into the section resistors.
     - ccii bench prints r_out of each z at the window's ends: 0.21 and 0.29 Mohm at typical
       (``signoff run``), short of the 1 Mohm aim. The residue is predistorted at typical. Listed in signoff/pending for the
       corners.
   * - 3
     - A replica ramp starting a fixed 150 mV below vcm followed only half of the rppd spread.
     - serious
     - Ratio-metric replica. vcm, the reset tap and the reference tap come from one rppd ladder and
       the integration current is vcm/R1.
     - replica bench at every corner of ``signoff run``: rc_error_pct, the calibrated R1 C1 against
       its target, is -0.71% to +0.64% over the corners.
   * - 4
     - Q predistortion in R1 alone moved f0 and the zero, and a replica copying that R1 undid it.
     - serious
     - Predistortion factors on every section resistor. The replica copies the prototype R1 C1.
     - filter bench, fitted f0, Q and zero of section B, and the edge row.
   * - 5
     - The sign of iout was ambiguous.
     - minor
     - Currents count into each pin.
     - whole bench prints phase_deg of iout against iin at 5 MHz beside the prototype's
       (phase_ideal_deg).
   * - 6
     - The planned Y window of 0.34 to 0.74 V cannot work at ss, -20 C.
     - serious
     - Nodes within vcm +/- 130 mV, an NMOS input pair, vcm = 0.532 vdda from the ladder, chosen from
       the headroom table of ``make tables``.
     - ccii bench sweeps Y over the window and prints R_X and the Y-to-X error at both ends and at
       vcm, at every corner of ``signoff run``.
   * - 7
     - An integration current fixed by iref gave a swing that followed rppd, 273 mV at fast.
     - serious
     - As for 3. The swing is a fraction of vdda.
     - replica bench: swing_mv 337 to 409 mV over the corners (``signoff run``).
   * - 8
     - The Q budget did not close with 1.5 GHz conveyor paths.
     - serious
     - Summed loop phase predistorted at typical. Z_X specified at 21.5 MHz.
     - ccii bench: abs(Z_X) 93 ohm and +85 deg at 21.5 MHz, Y-to-X bandwidth 0.24 GHz at typical
       (``signoff run``), far below the 3 GHz aim. The ripple and edge rows show what is left at each corner, and the misses are
       listed in signoff/pending.
   * - 9
     - The edge budget summed systematic and random terms as one root sum square and ignored the
       SAR's truncation.
     - serious
     - Reference tap half an LSB below balance, so the search rounds (see case 3 below).
     - filter bench, edge row with 8 mismatch samples at every corner: 23 of 24 samples miss, and
       the nominal slow corner gives 21.70 MHz. Listed in signoff/pending.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and cover
   * - 1
     - The edge budget omits the conveyor's X-to-z current mismatch, which the replica copies into
       R1 C1.
     - serious
     - None yet. The edge row's mismatch samples show its effect.
     - Still open, listed in signoff/pending.
   * - 2
     - The whole-circuit rows pass with any final code, because 60 MHz stays well down even at code 0.
     - serious
     - The whole bench fits the balance code from the five trial ramps and sets cal_cycles to 999
       when the final code is more than one LSB from it.
     - whole bench: code 14 with balance at 14.5 (``signoff sim`` whole, typical).
   * - 3
     - With the reference tap above balance a normal SAR truncates twice over and ends about 1.5 LSB
       low.
     - serious
     - The replica's R1 is sized so that its balance lies half an LSB above section B's, and the
       controller keeps a trial bit while the ramp ends above the reference.
     - replica bench: code 14, with the ramp crossing the tap at 14.5 of its trial codes
       (``signoff run``, typical).
   * - 4
     - iout is promised vcm +/- 200 mV, but the conveyor was tested over +/- 130 mV.
     - serious
     - iout is loaded by 5 kohm to vcm in the filter, hd3 and whole benches, so 40 uA peak swings it by
       200 mV. The ccii bench prints r_out of z1 at +/- 200 mV as well.
     - hd3 bench: -58.5 to -53.2 dBc over the corners into that load (sign-off run of .ci/run at commit ba7e5c2). r_out of z1
       at +200 mV is 0.10 to 0.12 Mohm, which the output stage's redesign must raise. Listed as
       ccii_rout in signoff/pending.

Review of the first landing
---------------------------

The sign-off run of the first cut was read against the plan, and each case below has a failing case
from that run. The corner figures in the last column are typical / slow / fast.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, figure now
   * - 10
     - The replica's C1 was charged by a z copy with 4.8% gain sigma and a quiescent offset current
       of about 1.6 codes per uA, so the typical samples calibrated to codes 0 to 29 against 14.
     - serious
     - The replica's X-driving and z branches swap at the middle of a one-period window, so gain
       error and offset cancel to first order. The replica's loop has a larger input pair (Y-to-X
       offset 1.6 mV sigma in the ccii bench).
     - Row rc_error, replica bench with 8 samples: +0.71 to +1.28% at typical (sign-off run of .ci/run on a clean clone at commit ba7e5c2); nominal
       +0.59 / +3.80 / -1.07% at typical / slow / fast. The limit of 1% includes half an LSB of
       rounding, up to 1.2% at code 4, so the row is listed in signoff/pending.
   * - 11
     - At 4.8% sigma on the six coefficient copies 37% of samples miss the edge limit even with a
       perfect replica. Twenty unused z copies drew about 0.8 mA.
     - serious
     - Variants with two, one or no z copy. Three attempts on the output devices and the loop.
     - ccii bench, 10 and 20 samples: copy sigma 6.2 to 6.7% into X and 2.5 to 4.4% out of X after
       the third attempt, against 1%. The kit's mismatch needs gate areas that put a pole near
       50 MHz into the loop (doc/notes, copy matching limit). Listed in signoff/pending.
   * - 12
     - The Y-to-X phase at 21.5 MHz spread from -8.6 to -11.4 deg over the corners and moved the slow
       edge by 4.6%.
     - serious
     - Three attempts on the loop; predistortion fitted over the three corners at once.
     - ccii bench: -11.7 / -13.8 / -10.7 deg at idle, up to -23.3 deg with 70 uA at slow, against
       0.4 deg of spread (sign-off run of .ci/run on a clean clone at commit ba7e5c2). Edge row after three attempts and the bench corrections of
       case 19: nominal 20.08 / 19.26 / 20.80 MHz, 12 of 24 samples outside (5 typical, 7 slow, no
       fast sample). The crossings are in doc/crossings.md. Listed in signoff/pending.
   * - 13
     - The nominal slow and fast corners calibrated to codes 1 and 29.
     - serious
     - Trim array span widened to 57% (LSB 1.84% of centre).
     - Filter bench: codes 15 / 8 / 25, and 6 to 9 and 24 to 25 over the slow and fast samples
       (sign-off run of .ci/run on a clean clone at commit ba7e5c2). Met.
   * - 14
     - The attenuation above 200 MHz climbed to 27.6 dB at 400 MHz (typical) through the conveyors'
       feedthrough, where an ADC's aliases land.
     - moderate
     - The filter bench prints atten_hf_db, the least attenuation from 200 to 400 MHz, and the
       datasheet carries it. No design change.
     - Filter bench with the extracted core: 18.0 / 11.9 / 18.8 dB (sign-off run of .ci/run on a clean clone at commit ba7e5c2).
       Reported in the datasheet, no limit.
   * - 15
     - CI took 270 core-minutes, most of it trim searches by transient of the whole top cell.
     - serious
     - The search runs on a deck of the calibration path alone; the top cell then runs at the code
       found. hd3's transient is shorter. The transients that read the ramp use trapezoidal
       integration (case 19), and the filter reads its resistors in a deck of its own, because the top
       cell's operating point takes over half a minute and the .ac computes one anyway.
     - .ci/run prints its wall time and the user and system time of its children: 1544 s and
       137 core-minutes on a clean clone at commit ba7e5c2, with the model, the controller's benches
       and the flow in. Met.
   * - 16
     - The whole bench let the fast corner end 1.2 LSB below its fitted balance, because its check
       allowed one LSB either way and read the ramp before the comparator decided.
     - moderate
     - The fit reads each ramp just before the strobe, and the check holds balance minus code within
       0 to 1 LSB, widened by twice the fit's largest residual and 1 mV of comparator offset.
     - whole bench: code 13 against balance 13.99 at typical, 6 against 7.17 at slow, 23 against
       23.48 at fast, each within the fit's error (sign-off run of .ci/run on a clean clone at commit ba7e5c2).
   * - 17
     - The drawn section B ran 10% low in f0, because its arrays' top-plate wiring (about 45 fF an
       array) was not in the schematic that the replica and section A use.
     - serious
     - Each array's fixed plate is 45 fF smaller, and the schematic blocks carry the same wiring as
       an estimate.
     - section_b bench and the filter bench with the extracted core: section B's f0 20.9 MHz at
       typical, as on the schematic.
   * - 18
     - The whole bench's controller ends two codes below the search that the filter benches run on
       the same circuit (12 against 14 at typical).
     - serious
     - None yet. The search on the whole top cell driven by sources gives 14 too, so the difference
       lies in the run with the controller, which has not been traced.
     - Listed in signoff/pending (whole_code_offset): 13 against 15, 6 against 8 and 23 against 25
       (sign-off run of .ci/run on a clean clone at commit ba7e5c2).
   * - 19
     - Gear integration at the sign-off's reltol of 1e-4 read the replica's ramp 4.5 mV low at the
       slow corner, so the search ended one code low there (7 where gear at 1e-6 and trapezoidal
       integration give 8).
     - serious
     - Every transient that reads the ramp or a small tone (calibration path, hd3, whole bench) runs
       with trapezoidal integration, which agrees with gear at 1e-6 within 0.5 mV.
     - Filter bench at nominal slow: code 8, edge 19.26 MHz, below the limit, where gear had given
       code 7 and 19.81 MHz (sign-off run of .ci/run on a clean clone at commit ba7e5c2). Listed with the edge row in signoff/pending.
   * - 20
     - The edge had no model to explain it or to give statistics beyond CI's 24 samples.
     - serious
     - invel/model.py cascades both sections and the output stage from block decks that its bench
       runs at the same corner. ``make model`` sweeps every code and draws 2000 samples a corner.
     - Row model_edge: 0.07 / 0.09 / 0.09% against the transistors (sign-off run of .ci/run on a clean clone at commit ba7e5c2). Monte Carlo
       in doc/model.md. A trim array with bit 4 tied down (planted fault) is caught by trim_span.
   * - 21
     - The controller had no testbench, reset test or routed netlist of its own.
     - serious
     - A self-checking Icarus bench over 510 balances, a reset test with resets in the middle of a
       search, and the kit's stock OpenROAD flow with a 5% derate at slow and fast.
     - Rows logic_bench 0 failures, logic_reset 0 unknowns, setup slack 10.96 ns, hold slack 0.13 ns,
       0 violations, clock to output 0.40 ns at fast (sign-off run of .ci/run on a clean clone at commit ba7e5c2). The comparator read inverted
       (planted fault) gives 132,756 failures.

Review of the calibration path
------------------------------

The sign-off run of the second landing was repeated on a clean clone, and the calibration path was
probed at the three nominal corners with the controller's outputs delayed as the routed controller
delays them.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, figure now
   * - 22
     - The reset phase was clk AND rst_cyc on the undelayed clock. rst_cyc falls a clock-to-output
       delay after the rising edge in the middle of the window, so MR pulsed inside every window
       (rst_ph up to 1.35 V for about 95 ps).
     - serious
     - Every phase edge comes from clk or from a flip-flop or latch on clk_d. The reset runs from
       reset_hold (dec_cyc taken on the falling edge of clk_d) to the falling clock edge of the
       reset cycle, and a late dec_cyc can no longer open the strobe.
     - Row ramp_delay on the replica bench, the ramp at the code found with the controller's outputs
       0.95 ns against 0.10 ns after the clock: +0.012 / +0.017 / -0.008% (typical / slow / fast,
       sign-off run of .ci/run on a clean clone at commit af32bfb). The planted fault reset_ungated puts the old term back and loses 16%
       of the swing at typical; the sign-off's fault check catches it on ramp_delay.
   * - 23
     - The code depended on the controller's delay. The whole bench ran the controller at about
       190 ps and the search at 0.1 ns, and ended two codes below the search.
     - serious
     - The search's sources and the whole bench's d_cosim controller take the routed
       clock-to-output of the corner's process (0.60 / 0.95 / 0.40 ns). The search starts its first
       trial from the reset tap and each later trial where the previous one ended, as the controller
       does.
     - Rows code_offset (whole circuit's code less the search's) and ramp16 (trial 16's ramp, whole
       circuit less search) on the whole bench: codes 14 / 6 / 25 in both, ramp16 -0.51 / -1.15 /
       -1.17 mV against 1 mV (sign-off run of .ci/run on a clean clone at commit af32bfb). ramp16 is listed in signoff/pending.
   * - 24
     - The replica's corner spread. The reset pulse, a 174 to 378 ps gap in the swap, the ramp switch
       opening before MI and vcm sagging where MV and MI overlapped added to +3.1% of the slow
       corner's +3.2% against typical.
     - serious
     - The swap runs from one latch edge through matched gates, MI opens one stage before the ramp
       switch, MV and MI never overlap, and the reset tap has a ladder of its own so that the reset's
       charge no longer moves vcm and vref. The R1 units were refitted on the new window.
     - Rows rc_error (8 samples at each corner) and rc_error_nominal on the filter bench, R1 C1 at the
       balance against its target. Nominal -0.37 / +0.96 / -1.04% against 0.5%, and 8 of 24 samples
       outside 1% (-2.51 to +3.17%), sign-off run of .ci/run on a clean clone at commit af32bfb; both listed in signoff/pending. The swap's own charge is the largest term left: holding the swap off lowers
       the swing at code 16 by 3.5 / 7.7 / 1.7%. The model bench prints the edge's budget by term.

Review of the conveyor
----------------------

The ccii bench of the last landing was read against the filter, and the filter bench was run at
crossings of process, temperature, supply and passives beyond the locked corners, among them the
conveyors' slowest point (ss, 85 C, 1.08 V) and fastest point (ff, -20 C, 1.32 V).

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, figure now
   * - 25
     - The loop crossed at 80 / 54 / 116 MHz at the heaviest load (typical / slow / fast) and at
       30 MHz at ss, 85 C, 1.08 V. The current-mode pull drive put poles at node g (0.24 mS into
       about 110 fF, near 340 MHz) and node m (near 1.1 GHz), so no sizing inside that loop could
       cross faster.
     - serious
     - A floating class-AB pair in the folded cascode's output branch drives both output gates from
       high-impedance nodes of the first stage, on 120 uA of tail and 105 uA folding sources. The
       compensation follows each variant's load: a tail network on the two-copy variant, a Miller
       capacitor on the follower, and on the single variant a Miller capacitor driven from a follower
       of X.
     - Rows ccii_speed, ccii_speed_slow, ccii_stability and ccii_margin_light on the ccii bench:
       lowest crossing 355 / 283 / 301 MHz (typical / slow / fast), heaviest-load margin 60.8 /
       62.8 / 57.4 deg and lightest-load margin 45.4 / 53.1 / 48.1 deg (sign-off run of .ci/run on a clean clone at commit 2c779bc); 249.8 MHz
       at ss, 85 C, 1.08 V (`make crossings` at 48ef3a0). The lightest-load margin misses at three cold or
       fast crossings (38.3 to 39.7 deg), listed in signoff/pending.
   * - 26
     - Section B's Q followed the conveyor's speed. At ss, 85 C, 1.08 V it fitted to 3.34 with
       4.16 dB of ripple and CCII S and CCII 2 at 123 and 119 uA peak. At ff, -20 C, 1.32 V it fell
       to 2.12, and the -0.5 dB point dropped into the passband dip at 12.4 MHz.
     - serious
     - The faster loop of entry 25, and `make crossings` runs the ccii and filter benches at both
       speed points.
     - At the slowest point the edge is 21.01 MHz with 0.33 dB of ripple and section B at Q
       2.69, at the fastest 19.88 MHz, 0.26 dB and Q 2.72 (`make crossings BENCHES=ccii,filter` at
       48ef3a0). At ss, -20 C, 1.32 V and at ss with bcs passives the filter found no operating point,
       and ff with wcs passives puts the edge at 19.48 MHz. Listed in signoff/pending.
   * - 27
     - The coefficient copies spread by 6.2 to 6.7% into X. The output devices ran at gm/ID 12 to 13
       without degeneration, and their gates sat on the loop's non-dominant nodes, so larger gates
       slowed the loop.
     - serious
     - The output gates are now the dominant node. The two-copy variant's pull fingers stand on equal
       2 kohm rppd units (23 mV), and every copy shares its X device's centroid in the drawn core.
     - Rows ccii_copy_sigma_s1, ccii_copy_sigma_s2 and ccii_copy_sigma_single on the ccii_copy
       deck, 20 samples at typical: 0.99979 / 0.950 / 0.566% (sign-off run of .ci/run on a clean clone at commit 2c779bc). At slow the two-copy variant's copies
       spread by 1.18 / 1.19% (runs on the conveyor's branch), listed in signoff/pending.
   * - 28
     - The z outputs had 0.15 to 0.51 Mohm, which moves section B's Q by -12 to -3.5% through
       dQ/Q = -(R1 + Q^2 R2) / r_out. The new loop first brought them down to 0.031 to 0.30 Mohm.
     - serious
     - Every copy's cascodes are regulated by folded common-gate boosters, referenced to the X
       branch through a copy of the same path.
     - Row ccii_rout on the ccii bench: 1.05 / 1.01 / 0.94 Mohm (sign-off run of .ci/run on a clean clone at commit 2c779bc), and 0.28 to 0.56 Mohm at 85 C on
       1.08 V. Listed in signoff/pending.
   * - 29
     - Section B's CCII 1 drives R1 (4.33 kohm) from a Miller-compensated X. With X following Y the
       Miller current and X's own capacitance enter X and not the copy, a feedthrough of 48 uS at
       20 MHz (about 385 fF) from v1 into C2. It held section B's Q near 0.8 on the resistors that
       kept the stopband, with 0.93 to 1.11 dB of ripple.
     - serious
     - The Miller capacitor is driven from an AC-coupled follower of X. The rest, 3.29 deg of copy
       phase from X's own capacitance, is left to the predistortion.
     - Row ccii_copy_phase_follow on the ccii bench: +3.81 / +4.85 / +3.83 deg against 0.5 deg (+12.7 / +15.0 / +11.1 before),
       sign-off run of .ci/run on a clean clone at commit 2c779bc; listed in signoff/pending. The feedthrough fell to 16 to 20 uS.
   * - 30
     - The section_b bench judged section B's Q at code 16, while the filter runs near code 6 at slow
       and 25 at fast, and the conveyors' delay acts on Q through omega0 times the delay.
     - moderate
     - The bench takes its code from the calibration path's search at its corner.
     - Row core_q (biquad_hq configuration): 2.79 / 2.71 / 2.78 at codes 14 / 6 / 25 against 2.886 to 3.190 (sign-off run of .ci/run on a clean clone at commit 2c779bc),
       listed in signoff/pending. At code 16 the old conveyor gave 2.50 / 2.46 / 2.63 and at the codes
       found 2.48 / 2.36 / 2.67.
   * - 31
     - The filter bench judged the stopband from the first sweep point inside it, 41.11 MHz. On the
       faster conveyor a fit that read 35.3 to 35.8 dB there gave 30.6 to 33.0 dB at 40.0 MHz.
     - serious
     - Ripple, dip and attenuation take each band's edges interpolated onto the sweep.
     - Test case test_band_edge_between_sweep_points; row attenuation: 37.64 / 37.26 / 37.03 dB
       (sign-off run of .ci/run on a clean clone at commit 2c779bc).
   * - 32
     - Copy boosters had too little phase margin, so a z copy into R_T oscillated near 360 MHz.
     - serious
     - Booster compensation capacitors; section resistors 2.7% lower.
     - Rows settle_pulse, settle_ramp and ccii_zout_passive.
   * - 33
     - The comparator bench drove inp through 1 kohm; the held ramp shares charge with the pair gate: 1.11 mV sigma.
     - moderate
     - Output offset storage before the latch; 10 um2 pair.
     - Row comparator_offset, held ramp: 0.45 mV (.ci/run at 608b7f8).
   * - 34
     - Documents did not name the input source, and gave two crossings' edges as met or not measured.
     - minor
     - Source named; both edges listed as missed.
     - signoff/pending rows edge and crossings_filter.
   * - 35
     - At 85 C on 1.08 V the output copy's push cascode ran out of Vds: HD3 -32.4 dBc.
     - serious
     - X cascode on its own gate; wider reference push diode.
     - Crossings hd3: -42.9 / -42.8 dBc (run at 3b7ccde).
   * - 36
     - Into a 1 ohm return, with exactly 20 uA into iref, the slow edge was 21.47 MHz.
     - moderate
     - Benches drive exactly 20 uA; section resistors 0.6% longer.
     - Rows edge_return_vcm, _up and _down.
   * - 37
     - At fast the latch's 2u/0.13u cross-coupled PMOS alone gave 1.18 mV offset sigma: 1.28 mV in all.
     - moderate
     - Cross-coupled PMOS at L 0.5 um.
     - Row comparator_offset: 0.38 / 0.21 / 0.78 mV (.ci/run at 6290b3c).
