.subckt comparator inp inn strobe en ib q vdda vss

* BIAS AND ENABLE
XMB0 ib ib vdda vdda sg13_lv_pmos w=12u l=1u ng=2 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 $ size_comparator MB0: ib diode, 10 uA
XMB1 nb ib vdda vdda sg13_lv_pmos w=12u l=1u ng=2 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 $ size_comparator MB1: copy into the NMOS diode
XMB2 nb nb vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ size_comparator MB2: NMOS diode, gm/ID 12
XMT1 tail1 nb vss vss sg13_lv_nmos w=30u l=1u ng=10 as=5.1e-12 ad=5.1e-12 ps=3.34e-05 pd=3.34e-05 $ size_comparator MT1: 100 uA tail, 10 x MB2
XMT2 tail2 nb vss vss sg13_lv_nmos w=30u l=1u ng=10 as=5.1e-12 ad=5.1e-12 ps=3.34e-05 pd=3.34e-05 $ size_comparator MT2: 100 uA tail, 10 x MB2
XME0 ib en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_comparator ME0: holds the PMOS mirror off
XME1 nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_comparator ME1: holds the tails off
XME2 enb en vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XME3 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06

* INPUT SAMPLING
* The pair gate g1 is held at inn while the strobe is low and joins inp while it is high. The ramp never
* carries the pair's gate capacitance while it integrates. The ramp is a held node, so at the strobe it
* shares charge with g1 and only Cramp / (Cramp + Cg1) of inp - inn reaches the pair: every offset behind
* the pair is referred to the ramp times (1 + Cg1 / Cramp). The output offset storage below removes the
* pair's own offset, so the pair can be small and that factor stays near 1.2 on the 1.2 pF of the ramp.
XS1 inp strobe g1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_comparator MS1: input gate; its junctions are part of the ramp's capacitance, to which the replica is centred
XS2 inp sa g1 vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05 $ size_comparator MS1
XS3 inn sa g1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_comparator MS3: settles the small g1 within the low half
XS4 inn strobe g1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_comparator MS3

* Dummies on g1 take back the channel charge and gate feedthrough of both gates. They sit on g1, not on
* inp, so the ramp never carries them while it integrates, and g1 joins the ramp before the decision.
XD1 g1 sa g1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_comparator MD1: the whole inp gate, whose charge all ends on the joined node
XD2 g1 strobe g1 vdda sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05 $ size_comparator MD1
XD3 g1 strobe g1 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 $ size_comparator MD3: half the inn gate
XD4 g1 sa g1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ size_comparator MD3

* PREAMPLIFIER, FIRST STAGE
XM1 o1n g1 tail1 vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4e-12 ad=3.4e-12 ps=2.136e-05 pd=2.136e-05 $ size_comparator M1: 10 um2, its offset is stored; small gate, so the ramp keeps its difference
XM2 o1p inn tail1 vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4e-12 ad=3.4e-12 ps=2.136e-05 pd=2.136e-05 $ size_comparator M1
XR1 vdda o1n vss rppd w=2u l=41.75u b=0                $ size_comparator R1: 5.4 kohm, 0.3 V drop at slow
XR2 vdda o1p vss rppd w=2u l=41.75u b=0

* PREAMPLIFIER, SECOND STAGE
XM3 o2p o1n tail2 vss sg13_lv_nmos w=64u l=0.5u ng=16 as=1.088e-11 ad=1.088e-11 ps=6.944e-05 pd=6.944e-05 $ size_comparator M3: its offset is stored; 32 um2 at W/L 128, for gain
XM4 o2n o1p tail2 vss sg13_lv_nmos w=64u l=0.5u ng=16 as=1.088e-11 ad=1.088e-11 ps=6.944e-05 pd=6.944e-05 $ size_comparator M3
XR3 vdda o2p vss rppd w=2u l=42.5u b=0                 $ size_comparator R3: 5.5 kohm
XR4 vdda o2n vss rppd w=2u l=42.5u b=0

* STROBE DELAY
* The latch fires about 4 ns after the strobe, once the shared charge and the two preamplifier poles
* have settled. The ramp is held from the strobe on, so the wait costs no accuracy.
XMD0 sa strobe vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMD1 sa strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMD2 sd sa vdda vdda sg13_lv_pmos w=0.5u l=1u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_comparator MD2: weak pull-up sets the delay
XMD3 sd sa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XCD sd vss cap_cmim w=8u l=8u                            $ size_comparator CD: 96 fF delay load
XMC0 clkb sd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMC1 clkb sd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMC2 clk clkb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
XMC3 clk clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* OUTPUT OFFSET STORAGE
* While the strobe is low g1 sits on inn, so the preamplifier's two inputs are one node and its outputs carry
* only its own offset. The latch gates are held at vbl then, and the coupling capacitors store that offset.
* They float from the strobe on, so the latch sees the amplified inp - inn without the offsets of both pairs
* and their loads.
XCSP o2p lp cap_cmim w=16u l=16u                         $ size_comparator CS: 380 fF, passes 0.95 of the difference of o2 to the latch gates
XCSN o2n ln cap_cmim w=16u l=16u
XAZP lp strobe vbl vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_comparator MAZ: PMOS, since vbl sits 0.28 V below vdda
XAZN ln strobe vbl vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* vbl is half of the second stage at half its current, so the latch gates sit at the preamplifier's common mode.
XRV vdda vbl vss rppd w=2u l=85u b=0                    $ size_comparator RV: twice R3
XMV vbl nb vss vss sg13_lv_nmos w=7.5u l=1u ng=2 as=1.275e-12 ad=1.275e-12 ps=8.18e-06 pd=8.18e-06 $ size_comparator MV: 25 uA, 2.5 x MB2

* STRONGARM LATCH
XL0 sl clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_comparator L0: latch tail switch
XL1 dn lp sl vss sg13_lv_nmos w=16u l=0.5u ng=8 as=2.72e-12 ad=2.72e-12 ps=1.872e-05 pd=1.872e-05 $ size_comparator L1: latch pair, 8 um2
XL2 dp ln sl vss sg13_lv_nmos w=16u l=0.5u ng=8 as=2.72e-12 ad=2.72e-12 ps=1.872e-05 pd=1.872e-05 $ size_comparator L1
XL3 outn outp dn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_comparator L3: cross-coupled NMOS, 2 um2; at L 1 um the offset sigma is 1.29 mV
XL4 outp outn dp vss sg13_lv_nmos w=4u l=0.5u ng=2 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_comparator L3
XL5 outn outp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_comparator L5: cross-coupled PMOS, L 0.5 um; at L 0.13 um its mismatch alone gave 1.18 mV of offset at fast
XL6 outp outn vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ size_comparator L5
XL7 outn clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XL8 outp clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XL9 dn clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XL10 dp clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* SR LATCH AND OUTPUT
* Inverters isolate the latch nodes, because the SR latch loads them unequally in each held state
* and that acts as hysteresis.
XI1 set outn vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XI2 set outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XI3 clr outp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XI4 clr outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XN1A xn1m clr vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
XN1B qi qbi xn1m vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
XN1C qi clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XN1D qi qbi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XN2A xn2m set vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
XN2B qbi qi xn2m vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
XN2C qbi set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XN2D qbi qi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XO1 q qbi vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
XO2 q qbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
.ends comparator
