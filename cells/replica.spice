* R1 COPY
.subckt replica_r1 top bottom vss
XRU1 top r1 vss rppd w=1u l=4.777u b=0   $ size_replica RU: a quarter of section B's R1, 1297 ohm; 11 in series set balance half an LSB high
XRU2 r1 r2 vss rppd w=1u l=4.777u b=0
XRU3 r2 r3 vss rppd w=1u l=4.777u b=0
XRU4 r3 r4 vss rppd w=1u l=4.777u b=0
XRU5 r4 r5 vss rppd w=1u l=4.777u b=0
XRU6 r5 r6 vss rppd w=1u l=4.777u b=0
XRU7 r6 r7 vss rppd w=1u l=4.777u b=0
XRU8 r7 r8 vss rppd w=1u l=4.777u b=0
XRU9 r8 r9 vss rppd w=1u l=4.777u b=0
XRU10 r9 r10 vss rppd w=1u l=4.777u b=0
XRU11 r10 bottom vss rppd w=1u l=4.777u b=0
.ends replica_r1

* C1 COPY
.subckt replica_c1 top c0 c1 c2 c3 c4 vss
xtrim1 top c0 c1 c2 c3 c4 vss trim_array
xtrim2 top c0 c1 c2 c3 c4 vss trim_array
xtrim3 top c0 c1 c2 c3 c4 vss trim_array
.ends replica_c1

.subckt replica ramp vcm vrst rst_ph int_ph c0 c1 c2 c3 c4 ib vdda vss
xconv vcm x x ramp vdda ib vdda vss ccii
xr1 x bottom vss replica_r1
xc1 ramp c0 c1 c2 c3 c4 vss replica_c1

* SWITCHES
XMI bottom int_ph vss vss sg13_lv_nmos w=40u l=0.13u ng=20 as=6.8e-12 ad=6.8e-12 ps=4.68e-05 pd=4.68e-05 $ size_replica MI: on-resistance below 0.2% of R1
XMR ramp rst_ph vrst vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36e-12 ad=1.36e-12 ps=9.36e-06 pd=9.36e-06 $ size_replica MR: well below the tap resistance, the reset settles in the half cycle

* R1 RETURN TO VCM
* The bottom of R1 is held at vcm outside the integration. Otherwise X would recharge the bottom node's
* junctions through R1 when MI opens, and the z output would copy that charge onto the ramp.
XMVN bottom int_b vcm vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.72e-12 ad=2.72e-12 ps=1.872e-05 pd=1.872e-05 $ size_replica MV: well below R1, so vcm supplies the charge
XMVP bottom int_ph vcm vdda sg13_lv_pmos w=16u l=0.13u ng=8 as=2.72e-12 ad=2.72e-12 ps=1.872e-05 pd=1.872e-05 $ size_replica MV
XMB1 int_b int_ph vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
XMB2 int_b int_ph vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
.ends replica
