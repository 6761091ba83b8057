.subckt ccii_bias ib nb ncp ncn vdda vss

* IB MIRRORS AND CASCODE BIAS
XMB1 ib ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB1: ib diode, 10 uA
XMB2 nb ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB2: copy of ib
XMB3 nb nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_ccii MB3: tail diode
XMB4 ncn ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB4: copy of ib
XMB5 ncn ncn vss vss sg13_lv_nmos w=0.25u l=0.5u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 $ size_ccii MB5: narrow, one Vdsat above the cascodes
XMB6 ncp nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_ccii MB6: copy of the tail diode
XMB7 ncp ncp vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ size_ccii MB7: narrow, one Vdsat below the cascodes

.ends ccii_bias

.subckt ccii_input y xs a ib nb ncp ncn vdda vss

* INPUT PAIR AND FOLDED CASCODE
XMT tail nb vss vss sg13_lv_nmos w=19.2u l=0.5u ng=8 as=3.264e-12 ad=3.264e-12 ps=2.192e-05 pd=2.192e-05 $ size_ccii MT: 80 uA from eight tail diodes
XM1 f1 xs tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii M1: L 0.5 keeps Vgs low for the tail at ss
XM2 f2 y tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii M1
XMS1 f1 ib vdda vdda sg13_lv_pmos w=28u l=0.5u ng=4 as=4.76e-12 ad=4.76e-12 ps=2.936e-05 pd=2.936e-05 $ size_ccii MS1: 70 uA, leaves 30 uA to fold
XMS2 f2 ib vdda vdda sg13_lv_pmos w=28u l=0.5u ng=4 as=4.76e-12 ad=4.76e-12 ps=2.936e-05 pd=2.936e-05 $ size_ccii MS1
XMC1 e1 ncp f1 vdda sg13_lv_pmos w=10u l=0.2u ng=2 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MC1: short, so the folding node stays fast
XMC2 a ncp f2 vdda sg13_lv_pmos w=10u l=0.2u ng=2 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MC1
XMK1 e1 ncn k1 vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MK1
XMK2 a ncn k2 vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MK1
XMM1 k1 e1 vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MM1: wide-swing mirror, gate on the cascode drain
XMM2 k2 e1 vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MM1

.ends ccii_input

.subckt ccii_drive a g nb vdda vss

* PULL DRIVE
* The pull device carries twice (I0 - Iq), where Iq flows in a copy of the push device.
* The idle current then follows from ratios alone: two thirds of I0 in every push and pull device.
XMQ m a vdda vdda sg13_lv_pmos w=14u l=0.2u ng=4 as=2.38e-12 ad=2.38e-12 ps=1.536e-05 pd=1.536e-05 $ size_ccii MQ: same as the push device, senses its gate
XMI0 m nb vss vss sg13_lv_nmos w=14.4u l=0.5u ng=6 as=2.448e-12 ad=2.448e-12 ps=1.644e-05 pd=1.644e-05 $ size_ccii MI0: I0 = 60 uA, so the pull tops out at 120 uA
XMPD m m vdda vdda sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06 $ size_ccii MPD: short, for a fast pull path
XMPD2 g m vdda vdda sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06 $ size_ccii MPD
XMND g g vss vss sg13_lv_nmos w=3u l=0.5u ng=2 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ size_ccii MND: half of the pull device

.ends ccii_drive

.subckt ccii_branch out a g ncp ncn vdda vss

* PUSH AND PULL
XMP p a vdda vdda sg13_lv_pmos w=14u l=0.2u ng=4 as=2.38e-12 ad=2.38e-12 ps=1.536e-05 pd=1.536e-05 $ size_ccii MP: 40 uA idle, L 0.2 for matching at little cost in speed
XMPC out ncp p vdda sg13_lv_pmos w=17u l=0.2u ng=4 as=2.89e-12 ad=2.89e-12 ps=1.836e-05 pd=1.836e-05 $ size_ccii MPC: same Vds on the push device in every branch
XMN n g vss vss sg13_lv_nmos w=6u l=0.5u ng=4 as=1.02e-12 ad=1.02e-12 ps=7.36e-06 pd=7.36e-06 $ size_ccii MN: 40 uA idle, L 0.5 for matching, gate on a diode node
XMNC out ncn n vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4e-12 ad=3.4e-12 ps=2.136e-05 pd=2.136e-05 $ size_ccii MNC: L 0.5 for r_out, wide for headroom at 120 uA

.ends ccii_branch

.subckt ccii y x xs z1 z2 ib vdda vss

* LOOP
xbias ib nb ncp ncn vdda vss ccii_bias
xinput y xs a ib nb ncp ncn vdda vss ccii_input
xdrive a g nb vdda vss ccii_drive

* OUTPUT BRANCHES
xbx x a g ncp ncn vdda vss ccii_branch
xbz1 z1 a g ncp ncn vdda vss ccii_branch
xbz2 z2 a g ncp ncn vdda vss ccii_branch

* MILLER COMPENSATION
XCC a cz cap_cmim w=16u l=16u $ about 380 fF, set by the margin at light loads rather than at 1.2 kohm
XRZ cz x vss rppd w=0.5u l=0.5u b=0 $ about 0.4 kohm, which keeps an open X on the follower from ringing

.ends ccii

.subckt ccii_single y x xs z1 ib vdda vss

* LOOP
xbias ib nb ncp ncn vdda vss ccii_bias
xinput y xs a ib nb ncp ncn vdda vss ccii_input
xdrive a g nb vdda vss ccii_drive

* OUTPUT BRANCHES
xbx x a g ncp ncn vdda vss ccii_branch
xbz1 z1 a g ncp ncn vdda vss ccii_branch

* MILLER COMPENSATION
XCC a cz cap_cmim w=16u l=16u $ about 380 fF, set by the margin at light loads rather than at 1.2 kohm
XRZ cz x vss rppd w=0.5u l=0.5u b=0 $ about 0.4 kohm, which keeps an open X on the follower from ringing

.ends ccii_single

.subckt ccii_follower y x xs ib vdda vss

* LOOP
xbias ib nb ncp ncn vdda vss ccii_bias
xinput y xs a ib nb ncp ncn vdda vss ccii_input
xdrive a g nb vdda vss ccii_drive

* OUTPUT BRANCHES
xbx x a g ncp ncn vdda vss ccii_branch

* MILLER COMPENSATION
XCC a cz cap_cmim w=16u l=16u $ about 380 fF, set by the margin at light loads rather than at 1.2 kohm
XRZ cz x vss rppd w=0.5u l=0.5u b=0 $ about 0.4 kohm, which keeps an open X on the follower from ringing

.ends ccii_follower
