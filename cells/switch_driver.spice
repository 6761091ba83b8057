.subckt switch_driver clk rst_cyc int_cyc d0 d1 d2 d3 d4 rst_ph int_ph strobe c0 c1 c2 c3 c4 vddd vss

* CLOCK DELAY
* The phases follow clk through four equal inverters (about 0.6 ns), so rst_cyc and int_cyc, which the
* controller changes just after the rising edge, are settled before each window opens and both
* window edges come from clk. An even chain of equal stages keeps the high time of clk.
XMNd0 k1 clk vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MND: delay stage, long channel
XMPd0 k1 clk vddd vddd sg13_lv_pmos w=1.2u l=0.5u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMNd1 k2 k1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MND: delay stage, long channel
XMPd1 k2 k1 vddd vddd sg13_lv_pmos w=1.2u l=0.5u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMNd2 k3 k2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MND: delay stage, long channel
XMPd2 k3 k2 vddd vddd sg13_lv_pmos w=1.2u l=0.5u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMNd3 clk_d k3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MND: delay stage, long channel
XMPd3 clk_d k3 vddd vddd sg13_lv_pmos w=1.2u l=0.5u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMNdb clk_db clk_d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ size_switch_driver MNB
XMPdb clk_db clk_d vddd vddd sg13_lv_pmos w=1.3u l=0.13u ng=1 as=4.42e-13 ad=4.42e-13 ps=3.28e-06 pd=3.28e-06
XMNcb clk_b clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ size_switch_driver MNB
XMPcb clk_b clk vddd vddd sg13_lv_pmos w=1.3u l=0.13u ng=1 as=4.42e-13 ad=4.42e-13 ps=3.28e-06 pd=3.28e-06

* INTEGRATE AND RESET PHASES
XMNi0 int_b clk_d i1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ size_switch_driver MNA: clk_d next to the output
XMNi1 i1 int_cyc vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMPi0 int_b clk_d vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPi1 int_b int_cyc vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMNio int_ph int_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPio int_ph int_b vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06
XMNr0 rst_b clk_d r1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ size_switch_driver MNA: clk_d next to the output
XMNr1 r1 rst_cyc vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMPr0 rst_b clk_d vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPr1 rst_b rst_cyc vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMNro rst_ph rst_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPro rst_ph rst_b vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06

* STROBE
* strobe needs clk and clk_d both low, so it opens one inverter after int_ph closes and never
* pulses while int_cyc rises ahead of clk_d.
XMNs0 strobe_b clk_db s1 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06 $ size_switch_driver MNS: clk_db next to the output
XMNs1 s1 clk_b s2 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
XMNs2 s2 int_cyc vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
XMPs0 strobe_b clk_db vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPs1 strobe_b clk_b vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPs2 strobe_b int_cyc vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMNso strobe strobe_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPso strobe strobe_b vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06

* CODE LINES
XMNc0i d0_b d0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ size_switch_driver MNI
XMPc0i d0_b d0 vddd vddd sg13_lv_pmos w=2.21u l=0.13u ng=1 as=7.514e-13 ad=7.514e-13 ps=5.1e-06 pd=5.1e-06
XMNc0o c0 d0_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 $ size_switch_driver MNC
XMPc0o c0 d0_b vddd vddd sg13_lv_pmos w=13u l=0.13u ng=1 as=4.42e-12 ad=4.42e-12 ps=2.668e-05 pd=2.668e-05
XMNc1i d1_b d1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ size_switch_driver MNI
XMPc1i d1_b d1 vddd vddd sg13_lv_pmos w=2.21u l=0.13u ng=1 as=7.514e-13 ad=7.514e-13 ps=5.1e-06 pd=5.1e-06
XMNc1o c1 d1_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 $ size_switch_driver MNC
XMPc1o c1 d1_b vddd vddd sg13_lv_pmos w=13u l=0.13u ng=1 as=4.42e-12 ad=4.42e-12 ps=2.668e-05 pd=2.668e-05
XMNc2i d2_b d2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ size_switch_driver MNI
XMPc2i d2_b d2 vddd vddd sg13_lv_pmos w=2.21u l=0.13u ng=1 as=7.514e-13 ad=7.514e-13 ps=5.1e-06 pd=5.1e-06
XMNc2o c2 d2_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 $ size_switch_driver MNC
XMPc2o c2 d2_b vddd vddd sg13_lv_pmos w=13u l=0.13u ng=1 as=4.42e-12 ad=4.42e-12 ps=2.668e-05 pd=2.668e-05
XMNc3i d3_b d3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ size_switch_driver MNI
XMPc3i d3_b d3 vddd vddd sg13_lv_pmos w=2.21u l=0.13u ng=1 as=7.514e-13 ad=7.514e-13 ps=5.1e-06 pd=5.1e-06
XMNc3o c3 d3_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 $ size_switch_driver MNC
XMPc3o c3 d3_b vddd vddd sg13_lv_pmos w=13u l=0.13u ng=1 as=4.42e-12 ad=4.42e-12 ps=2.668e-05 pd=2.668e-05
XMNc4i d4_b d4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ size_switch_driver MNI
XMPc4i d4_b d4 vddd vddd sg13_lv_pmos w=2.21u l=0.13u ng=1 as=7.514e-13 ad=7.514e-13 ps=5.1e-06 pd=5.1e-06
XMNc4o c4 d4_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 $ size_switch_driver MNC
XMPc4o c4 d4_b vddd vddd sg13_lv_pmos w=13u l=0.13u ng=1 as=4.42e-12 ad=4.42e-12 ps=2.668e-05 pd=2.668e-05

.ends switch_driver
