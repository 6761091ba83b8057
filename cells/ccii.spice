.subckt ccii y x xs z1 z2 ib vdda vss

* BIAS
XMB1 ib ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB1: ib diode, 10 uA
XMB2 nb ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB2: copy of ib
XMB3 nb nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_ccii MB3: tail diode, gm/ID 14
XMB4 ncn ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB4: copy of ib
XMB5 ncn ncn vss vss sg13_lv_nmos w=0.25u l=0.5u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 $ size_ccii MB5: narrow, one Vdsat above the cascodes
XMB6 ncp nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_ccii MB6: copy of the tail diode
XMB7 ncp ncp vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ size_ccii MB7: narrow, one Vdsat below the cascodes

* INPUT PAIR AND FOLDED CASCODE
XMT tail nb vss vss sg13_lv_nmos w=14.4u l=0.5u ng=6 as=2.448e-12 ad=2.448e-12 ps=1.644e-05 pd=1.644e-05 $ size_ccii MT: 60 uA from six tail diodes, gm/ID 14
XM1 f1 xs tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii M1: gm/ID 14, L 0.5 keeps Vgs low for the tail at ss
XM2 f2 y tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii M2: matches M1
XMS1 f1 ib vdda vdda sg13_lv_pmos w=28u l=0.5u ng=4 as=4.76e-12 ad=4.76e-12 ps=2.936e-05 pd=2.936e-05 $ size_ccii MS1: 70 uA, leaves 40 uA to fold
XMS2 f2 ib vdda vdda sg13_lv_pmos w=28u l=0.5u ng=4 as=4.76e-12 ad=4.76e-12 ps=2.936e-05 pd=2.936e-05 $ size_ccii MS1
XMC1 e1 ncp f1 vdda sg13_lv_pmos w=10u l=0.2u ng=2 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MC1: short, so the folding node stays fast
XMC2 a ncp f2 vdda sg13_lv_pmos w=10u l=0.2u ng=2 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MC1
XMK1 e1 ncn k1 vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MK1: gm/ID 13
XMK2 a ncn k2 vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MK1
XMM1 k1 e1 vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MM1: wide-swing mirror, gate on the cascode drain
XMM2 k2 e1 vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MM1

* PULL DRIVE
* The pull device carries twice (I0 - Iq), where Iq flows in a copy of the push device.
* The idle current then follows from ratios alone: two thirds of I0 in every push and pull device.
XMQ m a vdda vdda sg13_lv_pmos w=10.2u l=0.13u ng=3 as=2.312e-12 ad=2.312e-12 ps=1.496e-05 pd=1.496e-05 $ size_ccii MQ: same as the push device, senses its gate
XMI0 m nb vss vss sg13_lv_nmos w=14.4u l=0.5u ng=6 as=2.448e-12 ad=2.448e-12 ps=1.644e-05 pd=1.644e-05 $ size_ccii MI0: I0 = 60 uA, so the pull tops out at 120 uA
XMPD m m vdda vdda sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06 $ size_ccii MPD: short, for a fast pull path
XMPD2 g m vdda vdda sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06 $ size_ccii MPD
XMND g g vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ size_ccii MND: half of the pull device

* OUTPUT TO X
XMP px a vdda vdda sg13_lv_pmos w=10.2u l=0.13u ng=3 as=2.312e-12 ad=2.312e-12 ps=1.496e-05 pd=1.496e-05 $ size_ccii MP: 40 uA idle at gm/ID 14, short for the loop
XMPC x ncp px vdda sg13_lv_pmos w=17u l=0.2u ng=4 as=2.89e-12 ad=2.89e-12 ps=1.836e-05 pd=1.836e-05 $ size_ccii MPC: sets the push device's Vds equal to its z copies
XMN nx g vss vss sg13_lv_nmos w=6.4u l=0.13u ng=4 as=1.088e-12 ad=1.088e-12 ps=7.76e-06 pd=7.76e-06 $ size_ccii MN: 40 uA idle at gm/ID 15, short for the loop
XMNC x ncn nx vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4e-12 ad=3.4e-12 ps=2.136e-05 pd=2.136e-05 $ size_ccii MNC: L 0.5 for r_out, wide for headroom at 120 uA

* MILLER COMPENSATION
XCC a cz cap_cmim w=13u l=13u $ about 250 fF, stable from an open X to 1.2 kohm at every corner
XRZ cz x vss rppd w=0.5u l=1u b=0 $ about 0.7 kohm; 4 kohm left a plateau in the loop gain and an open X rang at 1 GHz

* Z OUTPUTS
XMPZ1 pz1 a vdda vdda sg13_lv_pmos w=10.2u l=0.13u ng=3 as=2.312e-12 ad=2.312e-12 ps=1.496e-05 pd=1.496e-05 $ size_ccii MP
XMPC1 z1 ncp pz1 vdda sg13_lv_pmos w=17u l=0.2u ng=4 as=2.89e-12 ad=2.89e-12 ps=1.836e-05 pd=1.836e-05 $ size_ccii MPC
XMNZ1 nz1 g vss vss sg13_lv_nmos w=6.4u l=0.13u ng=4 as=1.088e-12 ad=1.088e-12 ps=7.76e-06 pd=7.76e-06 $ size_ccii MN
XMNC1 z1 ncn nz1 vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4e-12 ad=3.4e-12 ps=2.136e-05 pd=2.136e-05 $ size_ccii MNC
XMPZ2 pz2 a vdda vdda sg13_lv_pmos w=10.2u l=0.13u ng=3 as=2.312e-12 ad=2.312e-12 ps=1.496e-05 pd=1.496e-05 $ size_ccii MP
XMPC2 z2 ncp pz2 vdda sg13_lv_pmos w=17u l=0.2u ng=4 as=2.89e-12 ad=2.89e-12 ps=1.836e-05 pd=1.836e-05 $ size_ccii MPC
XMNZ2 nz2 g vss vss sg13_lv_nmos w=6.4u l=0.13u ng=4 as=1.088e-12 ad=1.088e-12 ps=7.76e-06 pd=7.76e-06 $ size_ccii MN
XMNC2 z2 ncn nz2 vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4e-12 ad=3.4e-12 ps=2.136e-05 pd=2.136e-05 $ size_ccii MNC

.ends ccii
