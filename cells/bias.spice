.subckt bias iref en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ibr ibc vcm vrst vref vdda vss

* REFERENCE BRANCH
* The cascode gates sit on iref and the mirror gates one RB drop lower, so every mirror drain
* settles near 0.2 V and the outputs copy iref without a separate cascode bias branch.
XRB iref gn vss rppd w=1u l=38u b=0 $ size_bias RB: 0.2 V gate shift at 20 uA
XMC0 gn iref sn0 vss sg13_lv_nmos w=3.16u l=0.5u ng=2 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC0: input cascode, gm/ID 12
XMN0 sn0 gn vss vss sg13_lv_nmos w=7.12u l=2u ng=2 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN0: iref diode, two output units

* ALWAYS-ON OUTPUTS
XMC1 ib0 iref sn1 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN1 sn1 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC2 ib1 iref sn2 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN2 sn2 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC3 ib2 iref sn3 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN3 sn3 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC4 ib3 iref sn4 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN4 sn4 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC5 ib4 iref sn5 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN5 sn5 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC6 ib5 iref sn6 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN6 sn6 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC7 ib6 iref sn7 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN7 sn7 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC8 ib7 iref sn8 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN8 sn8 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC9 ib8 iref sn9 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN9 sn9 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC10 ib9 iref sn10 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN10 sn10 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC11 ib10 iref sn11 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN11 sn11 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC12 ib11 iref sn12 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN12 sn12 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMC13 ib12 iref sn13 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN13 sn13 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching

* SWITCHED OUTPUTS
XMS14 ibr en dc14 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_bias MS: series switch, off with en low
XMC14 dc14 iref sn14 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN14 sn14 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching
XMS15 ibc en dc15 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_bias MS: series switch, off with en low
XMC15 dc15 iref sn15 vss sg13_lv_nmos w=1.58u l=0.5u ng=1 as=5.372e-13 ad=5.372e-13 ps=3.84e-06 pd=3.84e-06 $ size_bias MC: cascode
XMN15 sn15 gn vss vss sg13_lv_nmos w=3.56u l=2u ng=1 as=1.21e-12 ad=1.21e-12 ps=7.8e-06 pd=7.8e-06 $ size_bias MN: 10 uA, long for matching

* TAP LADDER
* 23.5 equal units (7, 5.5, 2 and 9 from vss) put the taps at 0.2979, 0.5319 and 0.6170 of vdda.
* The decision depends on (vcm - vrst)/(vref - vrst) alone, which lands within 0.1% of its target.
XRL1 vss la1 vss rppd w=2u l=4.5u b=0 $ size_bias RL: ladder unit
XRL2 la1 la2 vss rppd w=2u l=4.5u b=0
XRL3 la2 la3 vss rppd w=2u l=4.5u b=0
XRL4 la3 la4 vss rppd w=2u l=4.5u b=0
XRL5 la4 la5 vss rppd w=2u l=4.5u b=0
XRL6 la5 la6 vss rppd w=2u l=4.5u b=0
XRL7 la6 lr vss rppd w=2u l=4.5u b=0
XRL8 lr lb1 vss rppd w=2u l=4.5u b=0
XRL9 lb1 lb2 vss rppd w=2u l=4.5u b=0
XRL10 lb2 lb3 vss rppd w=2u l=4.5u b=0
XRL11 lb3 lb4 vss rppd w=2u l=4.5u b=0
XRL12 lb4 lh vss rppd w=2u l=4.5u b=0
XRL13 lh vcm vss rppd w=2u l=4.5u b=0 $ half unit, two in parallel
XRL14 lh vcm vss rppd w=2u l=4.5u b=0
XRL15 vcm lc1 vss rppd w=2u l=4.5u b=0
XRL16 lc1 vref vss rppd w=2u l=4.5u b=0
XRL17 vref ld1 vss rppd w=2u l=4.5u b=0
XRL18 ld1 ld2 vss rppd w=2u l=4.5u b=0
XRL19 ld2 ld3 vss rppd w=2u l=4.5u b=0
XRL20 ld3 ld4 vss rppd w=2u l=4.5u b=0
XRL21 ld4 ld5 vss rppd w=2u l=4.5u b=0
XRL22 ld5 ld6 vss rppd w=2u l=4.5u b=0
XRL23 ld6 ld7 vss rppd w=2u l=4.5u b=0
XRL24 ld7 ld8 vss rppd w=2u l=4.5u b=0
XRL25 ld8 vdda vss rppd w=2u l=4.5u b=0

* RESET TAP LADDER
* Each reset returns the ramp capacitor's charge (about 0.6 pC) to vrst, which must recover within the
* half cycle. While en is high a second ladder of wider units, in the same 7 to 16.5 ratio, gives vrst
* at about 0.75 kohm. Its switches take the same share of their segments, so the ratio holds. vrst is
* not tied to the main ladder's tap (lr), because the reset charge then reached vcm and vref through it
* and their 1.9 pF took longer than the reset to settle, so each trial's start and current followed the
* previous trial's end.
XMBN bb en vss vss sg13_lv_nmos w=60u l=0.13u ng=24 as=1.02e-11 ad=1.02e-11 ps=6.816e-05 pd=6.816e-05 $ size_bias MBN: bottom switch
XMBP bt en_b vdda vdda sg13_lv_pmos w=80u l=0.13u ng=32 as=1.36e-11 ad=1.36e-11 ps=9.088e-05 pd=9.088e-05 $ size_bias MBP: top switch, Ron 2.36 x MBN like the segments
XMIN en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMIP en_b en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XRL26 bb ma1 vss rppd w=6u l=4.5u b=0
XRL27 ma1 ma2 vss rppd w=6u l=4.5u b=0
XRL28 ma2 ma3 vss rppd w=6u l=4.5u b=0
XRL29 ma3 ma4 vss rppd w=6u l=4.5u b=0
XRL30 ma4 ma5 vss rppd w=6u l=4.5u b=0
XRL31 ma5 ma6 vss rppd w=6u l=4.5u b=0
XRL32 ma6 vrst vss rppd w=6u l=4.5u b=0
XRL33 vrst mb1 vss rppd w=6u l=4.5u b=0
XRL34 mb1 mb2 vss rppd w=6u l=4.5u b=0
XRL35 mb2 mb3 vss rppd w=6u l=4.5u b=0
XRL36 mb3 mb4 vss rppd w=6u l=4.5u b=0
XRL37 mb4 mb5 vss rppd w=6u l=4.5u b=0
XRL38 mb5 mb6 vss rppd w=6u l=4.5u b=0
XRL39 mb6 mb7 vss rppd w=6u l=4.5u b=0
XRL40 mb7 mb8 vss rppd w=6u l=4.5u b=0
XRL41 mb8 mb9 vss rppd w=6u l=4.5u b=0
XRL42 mb9 mb10 vss rppd w=6u l=4.5u b=0
XRL43 mb10 mb11 vss rppd w=6u l=4.5u b=0
XRL44 mb11 mb12 vss rppd w=6u l=4.5u b=0
XRL45 mb12 mb13 vss rppd w=6u l=4.5u b=0
XRL46 mb13 mb14 vss rppd w=6u l=4.5u b=0
XRL47 mb14 mb15 vss rppd w=6u l=4.5u b=0
XRL48 mb15 mh vss rppd w=6u l=4.5u b=0
XRL49 mh bt vss rppd w=6u l=4.5u b=0 $ size_bias RW: boost unit, half unit in parallel
XRL50 mh bt vss rppd w=6u l=4.5u b=0

* TAP DECOUPLING
* vrst has none, because a capacitor there would hold the reset charge beyond the half cycle.
XCM vcm vss cap_cmim w=36u l=36u $ 1.9 pF against kick-back, small enough to settle in 50 ns
XCF vref vss cap_cmim w=36u l=36u $ 1.9 pF against preamplifier kick-back

.ends bias
