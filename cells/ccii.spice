.subckt ccii_bias ib nb ncp ncn vfp vfn dn vdda vss

* IB MIRRORS AND CASCODE BIAS
XMB1 ib ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB1: ib diode, 10 uA
XMB2 nb ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB2: copy of ib
XMB3 nb nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_ccii MB3: tail diode
XMB4 ncn ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB4: copy of ib
XMB5 ncn ncn vss vss sg13_lv_nmos w=0.25u l=0.5u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 $ size_ccii MB5: narrow, one Vdsat above the cascodes
XMB6 ncp nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_ccii MB6: copy of the tail diode
XMB7 ncp ncp vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ size_ccii MB7: narrow, one Vdsat below the cascodes

* PUSH LOOP
* The floating PMOS's gate sits within a few tens of mV of vss at ss, -20 C, where no sink fits under a
* diode stack. The push replica's current is copied into c against 10 uA instead, and a follower from c
* sets the gate, so the replica finger carries exactly 10 uA. The follower's sink may leave saturation.
XMRP rp gp vdda vdda sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MRP: one push finger
XMRPC gp ncp rp vdda sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MRPC: one push cascode finger
XMRFP vss vfp gp gp sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8e-12 ad=6.8e-12 ps=4.272e-05 pd=4.272e-05 $ size_ccii MRFP: floating PMOS over 2.25
XMRQ rq gp vdda vdda sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MRQ: copy of the push replica
XMRQC c ncp rq vdda sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MRPC
XMSC c nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_ccii MSC: 10 uA against the copy
XMFW vdda c vfp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MFW: follower onto the floating PMOS's gate
XMSF vfp nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_ccii MSF: follower sink
XCB c vss cap_cmim w=18.2u l=18.2u $ about 500 fF, push loop near 30 MHz

* PULL LOOP
* The pull replica's source is a pin, so each variant returns it through the same degeneration unit as
* its own pull fingers.
XMSN vfn ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MSN: 10 uA into the stack
XMRFN vfn vfn gn vss sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8e-12 ad=6.8e-12 ps=4.272e-05 pd=4.272e-05 $ size_ccii MRFN: floating NMOS over 2.25
XMRNC gn ncn rn vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ size_ccii MRNC: one pull cascode finger
XMRN rn gn dn vss sg13_lv_nmos w=2u l=0.3u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_ccii MRN: one pull finger

.ends ccii_bias

.subckt ccii_input y xs ap an tail ib nb ncp ncn vfp vfn vdda vss

* INPUT PAIR AND FOLDED CASCODE
XMT tail nb vss vss sg13_lv_nmos w=28.8u l=0.5u ng=12 as=4.896e-12 ad=4.896e-12 ps=3.288e-05 pd=3.288e-05 $ size_ccii MT: 120 uA from twelve tail diodes
XM1 f1 xs tail vss sg13_lv_nmos w=24u l=0.2u ng=4 as=4.08e-12 ad=4.08e-12 ps=2.536e-05 pd=2.536e-05 $ size_ccii M1
XM2 f2 y tail vss sg13_lv_nmos w=24u l=0.2u ng=4 as=4.08e-12 ad=4.08e-12 ps=2.536e-05 pd=2.536e-05 $ size_ccii M1
XMS1 f1 ib vdda vdda sg13_lv_pmos w=42u l=0.5u ng=6 as=7.14e-12 ad=7.14e-12 ps=4.404e-05 pd=4.404e-05 $ size_ccii MS1: 105 uA, leaves 45 uA to fold
XMS2 f2 ib vdda vdda sg13_lv_pmos w=42u l=0.5u ng=6 as=7.14e-12 ad=7.14e-12 ps=4.404e-05 pd=4.404e-05 $ size_ccii MS1
XMC1 e1 ncp f1 vdda sg13_lv_pmos w=15u l=0.2u ng=3 as=3.4e-12 ad=3.4e-12 ps=2.136e-05 pd=2.136e-05 $ size_ccii MC1
XMC2 ap ncp f2 vdda sg13_lv_pmos w=15u l=0.2u ng=3 as=3.4e-12 ad=3.4e-12 ps=2.136e-05 pd=2.136e-05 $ size_ccii MC1
XMK1 e1 ncn k1 vss sg13_lv_nmos w=7.5u l=0.3u ng=2 as=1.275e-12 ad=1.275e-12 ps=8.18e-06 pd=8.18e-06 $ size_ccii MK1
XMK2 an ncn k2 vss sg13_lv_nmos w=7.5u l=0.3u ng=2 as=1.275e-12 ad=1.275e-12 ps=8.18e-06 pd=8.18e-06 $ size_ccii MK1
XMM1 k1 e1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ size_ccii MM1: wide-swing mirror, short so its pole stays above 1 GHz
XMM2 k2 e1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ size_ccii MM1

* FLOATING CLASS-AB PAIR
* The floating PMOS and its replica sit in wells of their own, tied to their sources. With the well on
* vdda the body effect put the gate below vss at ss, -20 C.
XMFP an vfp ap ap sg13_lv_pmos w=90u l=0.13u ng=18 as=1.53e-11 ad=1.53e-11 ps=9.612e-05 pd=9.612e-05 $ size_ccii MFP: weak inversion, 22.5 uA idle
XMFN ap vfn an vss sg13_lv_nmos w=90u l=0.13u ng=18 as=1.53e-11 ad=1.53e-11 ps=9.612e-05 pd=9.612e-05 $ size_ccii MFN: weak inversion, 22.5 uA idle
XCF ap an cap_cmim w=18.2u l=18.2u $ about 500 fF, ties the push and pull gates above 100 MHz

.ends ccii_input

.subckt ccii_branch out ap an ncp ncn p n vdda vss

* PUSH AND PULL, EIGHT FINGERS
* The cascodes keep five fingers. Eight put enough drain capacitance on X to cost 3.5 deg of margin
* at the lightest load.
XMP p ap vdda vdda sg13_lv_pmos w=32u l=0.2u ng=8 as=5.44e-12 ad=5.44e-12 ps=3.472e-05 pd=3.472e-05 $ size_ccii MP: 10 uA a finger
XMPC out ncp p vdda sg13_lv_pmos w=20u l=0.2u ng=5 as=4.08e-12 ad=4.08e-12 ps=2.604e-05 pd=2.604e-05 $ size_ccii MPC: 16 uA a finger
XMNC out ncn n vss sg13_lv_nmos w=15u l=0.3u ng=5 as=3.06e-12 ad=3.06e-12 ps=2.004e-05 pd=2.004e-05 $ size_ccii MNC: 16 uA a finger
XMN n an dn vss sg13_lv_nmos w=16u l=0.3u ng=8 as=2.72e-12 ad=2.72e-12 ps=1.872e-05 pd=1.872e-05 $ size_ccii MN: 10 uA a finger

* PULL DEGENERATION
XRDN dn vss vss rppd w=0.5u l=4.2u b=0 m=8 $ eight 2.3 kohm units, 23 mV at idle

.ends ccii_branch

.subckt ccii_branch_wide out ap an ncp ncn p n vdda vss

* PUSH AND PULL, FOURTEEN FINGERS
XMP p ap vdda vdda sg13_lv_pmos w=56u l=0.2u ng=14 as=9.52e-12 ad=9.52e-12 ps=6.076e-05 pd=6.076e-05 $ size_ccii MPW
XMPC out ncp p vdda sg13_lv_pmos w=56u l=0.2u ng=14 as=9.52e-12 ad=9.52e-12 ps=6.076e-05 pd=6.076e-05 $ size_ccii MPCW
XMNC out ncn n vss sg13_lv_nmos w=42u l=0.3u ng=14 as=7.14e-12 ad=7.14e-12 ps=4.676e-05 pd=4.676e-05 $ size_ccii MNCW
XMN n an vss vss sg13_lv_nmos w=28u l=0.3u ng=14 as=4.76e-12 ad=4.76e-12 ps=3.276e-05 pd=3.276e-05 $ size_ccii MNW

.ends ccii_branch_wide

.subckt ccii_reference p n vbp vbn ib nb vdda vss

* PUSH REFERENCE
* Each reference repeats its booster's current path, so the push and pull sources meet their own kind
* and the copies' cascode sources settle within 7 mV of the X branch's (typical).
XMLP q ib vdda vdda sg13_lv_pmos w=8u l=2u ng=1 $ about 7 uA
XMDP q q vss vss sg13_lv_nmos w=2.8u l=1.4u ng=1
XMMP vbp q vss vss sg13_lv_nmos w=2.8u l=1.4u ng=1
XMBP vbp vbp p vdda sg13_lv_pmos w=8u l=0.5u ng=1 $ weak inversion, sets the copies' offset

* PULL REFERENCE
XMLN qn nb vss vss sg13_lv_nmos w=4.8u l=2u ng=1 $ about 7 uA
XMDN qn qn vdda vdda sg13_lv_pmos w=2.8u l=1.4u ng=1
XMMN vbn qn vdda vdda sg13_lv_pmos w=2.8u l=1.4u ng=1
XMBN vbn vbn n vss sg13_lv_nmos w=8u l=0.5u ng=1 $ weak inversion, sets the copies' offset

.ends ccii_reference

.subckt ccii_booster p n gp gn vbp vbn ib nb vdda vss

* PUSH CASCODE BOOSTER
* A common-gate stage folded through a mirror, since an inverting stage does not fit between the push
* source and its cascode gate at 1.08 V.
XMBP dp vbp p vdda sg13_lv_pmos w=8u l=0.5u ng=1 $ weak inversion, sets the copies' offset
XMDP dp dp vss vss sg13_lv_nmos w=2.8u l=1.4u ng=1
XMMP gp dp vss vss sg13_lv_nmos w=2.8u l=1.4u ng=1
XMLP gp ib vdda vdda sg13_lv_pmos w=8u l=2u ng=1 $ about 7 uA

* PULL CASCODE BOOSTER
XMBN dn vbn n vss sg13_lv_nmos w=8u l=0.5u ng=1 $ weak inversion, sets the copies' offset
XMDN dn dn vdda vdda sg13_lv_pmos w=2.8u l=1.4u ng=1
XMMN gn dn vdda vdda sg13_lv_pmos w=2.8u l=1.4u ng=1
XMLN gn nb vss vss sg13_lv_nmos w=4.8u l=2u ng=1 $ about 7 uA

* BOOSTER COMPENSATION
* Uncompensated, each booster loop crossed above its mirror pole with no margin, so the copy's output
* conductance fell to -330 uS near 350 MHz and a z output into 2 kohm oscillated. The caps keep that
* conductance positive at every corner and are no larger, since a slower booster costs copy phase.
XCN gn vss cap_cmim w=8.2u l=8.2u $ about 100 fF
XCP gp vdda cap_cmim w=11.55u l=11.55u $ about 200 fF

.ends ccii_booster

.subckt ccii_reference_wide p n vbp vbn ib nb vdda vss

* PUSH REFERENCE
XMLP q ib vdda vdda sg13_lv_pmos w=8u l=2u ng=1 $ about 7 uA
XMDP q q vss vss sg13_lv_nmos w=2.8u l=1.4u ng=1
XMMP vbp q vss vss sg13_lv_nmos w=2.8u l=1.4u ng=1
* Each mirror's output sits well above its diode, so at the booster's width this diode carried 8%
* (typical) to 27% (ff, 85 C, 1.32 V) more current than the booster's MBP: p1 sat 6 to 20 mV below px
* and the copy idled 2.6 to 3.6 uA above X. At 5.5 um it idles 1.6 / -0.5 uA from X (typical / fast),
* and its gain is 0.6 to 0.7% below the gain it had before the push sources moved. At ss on 1.08 V the
* pull booster's MBN leaves saturation and the copy idles 5.3 to 6.7 uA high. A wider diode idles
* nearer X, but it lowers the copy's gain and section B's Q.
XMBP vbp vbp p vdda sg13_lv_pmos w=5.5u l=0.5u ng=1 $ 1.375 times the booster's MBP

* PULL REFERENCE
XMLN qn nb vss vss sg13_lv_nmos w=4.8u l=2u ng=1 $ about 7 uA
XMDN qn qn vdda vdda sg13_lv_pmos w=2.8u l=1.4u ng=1
XMMN vbn qn vdda vdda sg13_lv_pmos w=2.8u l=1.4u ng=1
XMBN vbn vbn n vss sg13_lv_nmos w=4u l=0.5u ng=1 $ half width, keeps the single variant's crossing

.ends ccii_reference_wide

.subckt ccii_booster_wide p n gp gn vbp vbn ib nb vdda vss

* PUSH CASCODE BOOSTER
* A common-gate stage folded through a mirror, since an inverting stage does not fit between the push
* source and its cascode gate at 1.08 V.
XMBP dp vbp p vdda sg13_lv_pmos w=4u l=0.5u ng=1 $ half width, keeps the single variant's crossing
XMDP dp dp vss vss sg13_lv_nmos w=2.8u l=1.4u ng=1
XMMP gp dp vss vss sg13_lv_nmos w=2.8u l=1.4u ng=1
XMLP gp ib vdda vdda sg13_lv_pmos w=8u l=2u ng=1 $ about 7 uA

* PULL CASCODE BOOSTER
XMBN dn vbn n vss sg13_lv_nmos w=4u l=0.5u ng=1 $ half width, keeps the single variant's crossing
XMDN dn dn vdda vdda sg13_lv_pmos w=2.8u l=1.4u ng=1
XMMN gn dn vdda vdda sg13_lv_pmos w=2.8u l=1.4u ng=1
XMLN gn nb vss vss sg13_lv_nmos w=4.8u l=2u ng=1 $ about 7 uA

* BOOSTER COMPENSATION
XCN gn vss cap_cmim w=5.2u l=5.2u $ about 40 fF
XCP gp vdda cap_cmim w=8.2u l=8.2u $ about 100 fF

.ends ccii_booster_wide

.subckt ccii y x xs z1 z2 ib vdda vss

* LOOP
xbias ib nb ncp ncn vfp vfn dn vdda vss ccii_bias
XRDN dn vss vss rppd w=0.5u l=4.2u b=0 $ one 2.3 kohm unit under the pull replica
xinput y xs ap an tail ib nb ncp ncn vfp vfn vdda vss ccii_input

* OUTPUT BRANCHES
xbx x ap an ncp ncn px nx vdda vss ccii_branch
xbz1 z1 ap an gp1 gn1 p1 n1 vdda vss ccii_branch
xbz2 z2 ap an gp2 gn2 p2 n2 vdda vss ccii_branch

* REGULATED COPIES
* The boosters hold each copy's cascode sources at the X branch's, for r_out above 1 Mohm over the window.
xref px nx vbp vbn ib nb vdda vss ccii_reference
xbst1 p1 n1 gp1 gn1 vbp vbn ib nb vdda vss ccii_booster
xbst2 p2 n2 gp2 gn2 vbp vbn ib nb vdda vss ccii_booster

* COMPENSATION TO THE TAIL
* The tail follows X at half its swing, so this network takes no current from X and the copies stay in
* phase with it.
XCC ap cz cap_cmim w=6.32u l=6.32u $ about 60 fF
XRZ cz tail vss rppd w=0.5u l=1.67u b=0 $ about 1 kohm

.ends ccii

.subckt ccii_single y x xs z1 ib vdda vss

* LOOP
xbias ib nb ncp ncn vfp vfn vss vdda vss ccii_bias
xinput y xs ap an tail ib nb ncp ncn vfp vfn vdda vss ccii_input

* OUTPUT CASCODE BIAS
* The X branch's push cascode takes a gate of its own from a wider diode than MB7, so the push sources,
* which the booster copies into the z branch, sit 0.22 to 0.23 V below vdda rather than 0.26 to 0.27 V
* (typical; ff, 85 C, 1.08 V). The z push cascode then keeps its Vds at the top of a vcm +/- 200 mV
* window at 85 C on 1.08 V. A wider diode takes more of the push fingers' Vds than the loop's speed
* allows: at 1 um the Y-to-X phase at ss, 85 C, 1.08 V lags 5.04 deg, against 4.98 at 0.8 um.
XMB8 ncpo nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 $ size_ccii MB8: copy of the tail diode
XMB9 ncpo ncpo vdda vdda sg13_lv_pmos w=0.8u l=0.5u ng=1 $ size_ccii MB9: output cascode diode
XCO ncpo vdda cap_cmim w=14.94u l=14.94u $ about 335 fF; at a 1 um diode the heavy-load crossing is 380 MHz with it, 360 without

* OUTPUT BRANCHES
xbx x ap an ncpo ncn px nx vdda vss ccii_branch_wide
xbz1 z1 ap an gp1 gn1 p1 n1 vdda vss ccii_branch_wide

* REGULATED COPY
xref px nx vbp vbn ib nb vdda vss ccii_reference_wide
xbst1 p1 n1 gp1 gn1 vbp vbn ib nb vdda vss ccii_booster_wide

* BUFFERED MILLER COMPENSATION
* The Miller capacitor is driven from a follower of X, so its current no longer enters X and misses
* the copy. X is coupled to the follower's gate, which is held at vdda through rhigh, because a
* follower tied to X at DC leaves its sink out of saturation at ss, -20 C.
XCK x xg cap_cmim w=11.55u l=11.55u $ about 200 fF
XRK xg vdda vss rhigh w=0.5u l=110u b=0 $ about 300 kohm, corner near 2.5 MHz
XMF vdda xg xf vss sg13_lv_nmos w=20u l=0.13u ng=4 $ follower
XMFS xf nb vss vss sg13_lv_nmos w=24u l=0.5u ng=10 $ 100 uA from ten tail diodes
XCC ap xf cap_cmim w=14.94u l=14.94u $ about 335 fF

.ends ccii_single

.subckt ccii_follower y x xs ib vdda vss

* LOOP
xbias ib nb ncp ncn vfp vfn vss vdda vss ccii_bias
xinput y xs ap an tail ib nb ncp ncn vfp vfn vdda vss ccii_input

* OUTPUT BRANCH
xbx x ap an ncp ncn px nx vdda vss ccii_branch_wide

* MILLER COMPENSATION
XCC ap cz cap_cmim w=12.6u l=12.6u $ about 240 fF
XRZ cz x vss rppd w=0.5u l=1.67u b=0 $ about 1 kohm

* X DAMPING
* An open X (the vret buffers, section A's CCII T on 92 kohm) looks like 1.5 kohm to the loop above
* a few tens of MHz.
XCD x xd cap_cmim w=18.2u l=18.2u $ about 500 fF
XRD xd vss vss rppd w=0.5u l=2.65u b=0 $ about 1.5 kohm

.ends ccii_follower
