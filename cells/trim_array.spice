.subckt trim_array top c0 c1 c2 c3 c4 vss
* FIXED PART
XCF top vss cap_cmim w=14.23u l=14.23u                  $ size_trim_array CF: 0.715 of centre less the off units and the top-plate wiring

* SWITCHED UNITS
* bit 0
XCU1 top b0 cap_cmim w=2.45u l=2.45u                    $ size_trim_array CU: one LSB, 9.2 fF
XS0 b0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ size_trim_array MS0: 0.3 um per unit, RC corner above 4 GHz

* bit 1
XCU2 top b1 cap_cmim w=2.45u l=2.45u
XCU3 top b1 cap_cmim w=2.45u l=2.45u
XS1 b1 c1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ size_trim_array MS1: 0.3 um per unit, RC corner above 4 GHz

* bit 2
XCU4 top b2 cap_cmim w=2.45u l=2.45u
XCU5 top b2 cap_cmim w=2.45u l=2.45u
XCU6 top b2 cap_cmim w=2.45u l=2.45u
XCU7 top b2 cap_cmim w=2.45u l=2.45u
XS2 b2 c2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4 as=2.04e-13 ad=2.04e-13 ps=2.56e-06 pd=2.56e-06 $ size_trim_array MS2: 0.3 um per unit, RC corner above 4 GHz

* bit 3
XCU8 top b3 cap_cmim w=2.45u l=2.45u
XCU9 top b3 cap_cmim w=2.45u l=2.45u
XCU10 top b3 cap_cmim w=2.45u l=2.45u
XCU11 top b3 cap_cmim w=2.45u l=2.45u
XCU12 top b3 cap_cmim w=2.45u l=2.45u
XCU13 top b3 cap_cmim w=2.45u l=2.45u
XCU14 top b3 cap_cmim w=2.45u l=2.45u
XCU15 top b3 cap_cmim w=2.45u l=2.45u
XS3 b3 c3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=4.08e-13 ad=4.08e-13 ps=5.12e-06 pd=5.12e-06 $ size_trim_array MS3: 0.3 um per unit, RC corner above 4 GHz

* bit 4
XCU16 top b4 cap_cmim w=2.45u l=2.45u
XCU17 top b4 cap_cmim w=2.45u l=2.45u
XCU18 top b4 cap_cmim w=2.45u l=2.45u
XCU19 top b4 cap_cmim w=2.45u l=2.45u
XCU20 top b4 cap_cmim w=2.45u l=2.45u
XCU21 top b4 cap_cmim w=2.45u l=2.45u
XCU22 top b4 cap_cmim w=2.45u l=2.45u
XCU23 top b4 cap_cmim w=2.45u l=2.45u
XCU24 top b4 cap_cmim w=2.45u l=2.45u
XCU25 top b4 cap_cmim w=2.45u l=2.45u
XCU26 top b4 cap_cmim w=2.45u l=2.45u
XCU27 top b4 cap_cmim w=2.45u l=2.45u
XCU28 top b4 cap_cmim w=2.45u l=2.45u
XCU29 top b4 cap_cmim w=2.45u l=2.45u
XCU30 top b4 cap_cmim w=2.45u l=2.45u
XCU31 top b4 cap_cmim w=2.45u l=2.45u
XS4 b4 c4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=8.16e-13 ad=8.16e-13 ps=1.024e-05 pd=1.024e-05 $ size_trim_array MS4: 0.3 um per unit, RC corner above 4 GHz

.ends trim_array
