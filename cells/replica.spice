* REPLICA CONVEYOR
* The replica keeps the second landing's conveyor loop (current-mode pull drive, Miller compensation to X)
* under its own names, so that calibration does not move with the filter's conveyor. Sizes as in
* sizing/size_ccii.py at that landing; ccii_replica is the replica's conveyor as a cell of its own, for
* the ccii and model benches.

.subckt replica_bias ib nb ncp ncn vdda vss

* IB MIRRORS AND CASCODE BIAS
XMB1 ib ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB1: ib diode, 10 uA
XMB2 nb ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB2: copy of ib
XMB3 nb nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_ccii MB3: tail diode
XMB4 ncn ib vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii MB4: copy of ib
XMB5 ncn ncn vss vss sg13_lv_nmos w=0.25u l=0.5u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 $ size_ccii MB5: narrow, one Vdsat above the cascodes
XMB6 ncp nb vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_ccii MB6: copy of the tail diode
XMB7 ncp ncp vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ size_ccii MB7: narrow, one Vdsat below the cascodes

.ends replica_bias

.subckt replica_input y xs a ib nb ncp ncn vdda vss

* INPUT PAIR AND FOLDED CASCODE, LARGE DEVICES
XMT tail nb vss vss sg13_lv_nmos w=19.2u l=0.5u ng=8 as=3.264e-12 ad=3.264e-12 ps=2.192e-05 pd=2.192e-05 $ size_ccii MT
XM1 f1 xs tail vss sg13_lv_nmos w=18u l=2u ng=6 as=3.06e-12 ad=3.06e-12 ps=2.004e-05 pd=2.004e-05 $ size_ccii PM1: 36 um2 for about 0.9 mV of pair offset
XM2 f2 y tail vss sg13_lv_nmos w=18u l=2u ng=6 as=3.06e-12 ad=3.06e-12 ps=2.004e-05 pd=2.004e-05 $ size_ccii PM1
XMS1 f1 ib vdda vdda sg13_lv_pmos w=28u l=0.5u ng=4 as=4.76e-12 ad=4.76e-12 ps=2.936e-05 pd=2.936e-05 $ size_ccii MS1: kept at the L of the ib diode so the ratio holds
XMS2 f2 ib vdda vdda sg13_lv_pmos w=28u l=0.5u ng=4 as=4.76e-12 ad=4.76e-12 ps=2.936e-05 pd=2.936e-05 $ size_ccii MS1
XMC1 e1 ncp f1 vdda sg13_lv_pmos w=10u l=0.2u ng=2 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MC1
XMC2 a ncp f2 vdda sg13_lv_pmos w=10u l=0.2u ng=2 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MC1
XMK1 e1 ncn k1 vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MK1
XMK2 a ncn k2 vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 $ size_ccii MK1
XMM1 k1 e1 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii PMM1: long and strongly inverted, so little offset is referred to the pair
XMM2 k2 e1 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_ccii PMM1

.ends replica_input

.subckt replica_drive a g nb vdda vss

* PULL DRIVE
* The pull device carries twice (I0 - Iq), where Iq flows in a copy of the push device.
* The idle current then follows from ratios alone: two thirds of I0 in every push and pull device.
XMQ m a vdda vdda sg13_lv_pmos w=14u l=0.2u ng=4 as=2.38e-12 ad=2.38e-12 ps=1.536e-05 pd=1.536e-05 $ size_ccii MQ: same as the push device, senses its gate
XMI0 m nb vss vss sg13_lv_nmos w=14.4u l=0.5u ng=6 as=2.448e-12 ad=2.448e-12 ps=1.644e-05 pd=1.644e-05 $ size_ccii MI0: I0 = 60 uA, so the pull tops out at 120 uA
XMPD m m vdda vdda sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06 $ size_ccii MPD: short, for a fast pull path
XMPD2 g m vdda vdda sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06 $ size_ccii MPD
XMND g g vss vss sg13_lv_nmos w=3u l=0.5u ng=2 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ size_ccii MND: half of the pull device

.ends replica_drive

.subckt replica_branch out a g ncp ncn vdda vss

* PUSH AND PULL
XMP p a vdda vdda sg13_lv_pmos w=14u l=0.2u ng=4 as=2.38e-12 ad=2.38e-12 ps=1.536e-05 pd=1.536e-05 $ size_ccii MP: 40 uA idle, L 0.2 for matching at little cost in speed
XMPC out ncp p vdda sg13_lv_pmos w=17u l=0.2u ng=4 as=2.89e-12 ad=2.89e-12 ps=1.836e-05 pd=1.836e-05 $ size_ccii MPC: same Vds on the push device in every branch
XMN n g vss vss sg13_lv_nmos w=6u l=0.5u ng=4 as=1.02e-12 ad=1.02e-12 ps=7.36e-06 pd=7.36e-06 $ size_ccii MN: 40 uA idle, L 0.5 for matching, gate on a diode node
XMNC out ncn n vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4e-12 ad=3.4e-12 ps=2.136e-05 pd=2.136e-05 $ size_ccii MNC: L 0.5 for r_out, wide for headroom at 120 uA

.ends replica_branch

.subckt ccii_replica y x xs z1 ib vdda vss

* LOOP
xbias ib nb ncp ncn vdda vss replica_bias
* The X and z1 branches are swapped outside the cell, so they stay identical in devices and load.
xinput y xs a ib nb ncp ncn vdda vss replica_input
xdrive a g nb vdda vss replica_drive

* OUTPUT BRANCHES
xbx x a g ncp ncn vdda vss replica_branch
xbz1 z1 a g ncp ncn vdda vss replica_branch

* MILLER COMPENSATION
XCC a cz cap_cmim w=19u l=19u $ about 540 fF, for the slower large input pair
XRZ cz x vss rppd w=0.5u l=2u b=0 $ about 1.2 kohm

.ends ccii_replica

* R1 COPY
.subckt replica_r1 top bottom vss
XRU1 top r1 vss rppd w=1u l=9.540u b=0 $ size_replica RU: 2521 ohm, half of section B's R1 less the shortfall, times the edge centring; 11 in series set balance half an LSB high
XRU2 r1 r2 vss rppd w=1u l=9.540u b=0
XRU3 r2 r3 vss rppd w=1u l=9.540u b=0
XRU4 r3 r4 vss rppd w=1u l=9.540u b=0
XRU5 r4 r5 vss rppd w=1u l=9.540u b=0
XRU6 r5 r6 vss rppd w=1u l=9.540u b=0
XRU7 r6 r7 vss rppd w=1u l=9.540u b=0
XRU8 r7 r8 vss rppd w=1u l=9.540u b=0
XRU9 r8 r9 vss rppd w=1u l=9.540u b=0
XRU10 r9 r10 vss rppd w=1u l=9.540u b=0
XRU11 r10 bottom vss rppd w=1u l=9.540u b=0
.ends replica_r1

* C1 COPY
.subckt replica_c1 top c0 c1 c2 c3 c4 vss
xtrim1 top c0 c1 c2 c3 c4 vss trim_array
xtrim2 top c0 c1 c2 c3 c4 vss trim_array
xtrim3 top c0 c1 c2 c3 c4 vss trim_array
* top-plate wiring of three arrays, as extracted in section B
cw_arrays top vss 135f
.ends replica_c1

.subckt replica ramp vcm vrst rst_ph int_ph ret_ph ret_b swap_ph swap_b rampb_ph rampb_b c0 c1 c2 c3 c4 ib vdda vss

* CONVEYOR
* The loop of the conveyor cell's replica variant with two equal output branches. The loop senses the
* top of R1 and its Miller network returns there too, so the loop is the same whichever branch drives R1.
xbias ib nb ncp ncn vdda vss replica_bias
xinput vcm sense a ib nb ncp ncn vdda vss replica_input
xdrive a g nb vdda vss replica_drive
xbra outa a g ncp ncn vdda vss replica_branch
xbrb outb a g ncp ncn vdda vss replica_branch
XCC a cz cap_cmim w=19u l=19u $ about 540 fF, as in ccii_replica
XRZ cz sense vss rppd w=0.5u l=2u b=0 $ about 1.2 kohm, as in ccii_replica
xr1 sense bottom vss replica_r1
xc1 ramp c0 c1 c2 c3 c4 vss replica_c1

* SWAP MATRIX
* Branch b charges the ramp from the reset to the middle of the window (rampb_ph), and branch a from
* there to the end of the window (swap_ph). Each drives R1 while the other charges the ramp, so the
* branches' gain mismatch and offset current cancel to first order. Outside those times both drive R1
* and the ramp holds. The sense-side gates sit inside the loop and must stay near 1 kohm at the slow
* corner, or the loop rings. The ramp-side gates only pass a current, and are kept small because their
* junctions and the branch behind them add to the ramp capacitance.
XMASN outa swap_b sense vss sg13_lv_nmos w=16u l=0.3u ng=4 as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05 $ size_replica MWS: L 0.3 for its lower threshold
XMASP outa swap_ph sense vdda sg13_lv_pmos w=32u l=0.3u ng=8 as=5.44e-12 ad=5.44e-12 ps=3.472e-05 pd=3.472e-05
XMBSN outb rampb_b sense vss sg13_lv_nmos w=16u l=0.3u ng=4 as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05 $ size_replica MWS
XMBSP outb rampb_ph sense vdda sg13_lv_pmos w=32u l=0.3u ng=8 as=5.44e-12 ad=5.44e-12 ps=3.472e-05 pd=3.472e-05
XMARN outa swap_ph ramp vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_replica MWR: tens of mV at 22 uA
XMARP outa swap_b ramp vdda sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
XMBRN outb rampb_ph ramp vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ size_replica MWR
XMBRP outb rampb_b ramp vdda sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06

* SWITCHES
XMI bottom int_ph vss vss sg13_lv_nmos w=40u l=0.13u ng=20 as=6.8e-12 ad=6.8e-12 ps=4.68e-05 pd=4.68e-05 $ size_replica MI: on-resistance below 0.2% of R1
XMR ramp rst_ph vrst vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36e-12 ad=1.36e-12 ps=9.36e-06 pd=9.36e-06 $ size_replica MR: well below the tap resistance, the reset settles in the half cycle

* R1 RETURN TO VCM
* The bottom of R1 is held at vcm outside the integration. Otherwise the loop would recharge the bottom
* node's junctions through R1 when MI opens, and the other branch would copy that charge onto the ramp.
* ret_ph and ret_b never overlap int_ph, so MV and MI never short vcm to vss.
XMVN bottom ret_ph vcm vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.72e-12 ad=2.72e-12 ps=1.872e-05 pd=1.872e-05 $ size_replica MV: well below R1, so vcm supplies the charge
XMVP bottom ret_b vcm vdda sg13_lv_pmos w=16u l=0.13u ng=8 as=2.72e-12 ad=2.72e-12 ps=1.872e-05 pd=1.872e-05 $ size_replica MV
.ends replica

* CALIBRATION PATH
* The top cell and the command benches' trim search both use this cell, so they search the same circuit.
.subckt calibration clk rst_cyc dec_cyc busy d0 d1 d2 d3 d4 c0 c1 c2 c3 c4 ramp vcm vrst vref ibr ibc cmp vdda vddd vss
xdrv clk rst_cyc dec_cyc d0 d1 d2 d3 d4 rst_ph int_ph ret_ph ret_b swap_ph swap_b rampb_ph rampb_b strobe c0 c1 c2 c3 c4 vddd vss switch_driver
xrep ramp vcm vrst rst_ph int_ph ret_ph ret_b swap_ph swap_b rampb_ph rampb_b c0 c1 c2 c3 c4 ibr vdda vss replica
xcmp ramp vref strobe busy ibc cmp vdda vss comparator
.ends calibration
