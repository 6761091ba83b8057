.subckt switch_driver clk rst_cyc dec_cyc d0 d1 d2 d3 d4 rst_ph int_ph swap_ph swap_b rampb_ph rampb_b strobe c0 c1 c2 c3 c4 vddd vss

* CLOCK DELAY
* The phases follow clk through four equal inverters (about 0.6 ns), so rst_cyc and dec_cyc, which the
* controller changes just after the rising edge, are settled before any phase edge and every
* edge of the window comes from clk_d. An even chain of equal stages keeps the high time of clk.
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


* RESET PHASE
* The ramp is reset from the latch's decision on, in the low half of the decide cycle, and through the
* high half of the reset cycle, because the reset tap needs more than half a cycle to take back the
* ramp's charge. The low half needs clk and clk_d both low, so the reset never pulses while dec_cyc rises
* ahead of clk_d. The reset follows the undelayed clk, so it ends 0.6 ns before the window opens on clk_d.
XMNr0 rst_n clk r_m vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06 $ size_switch_driver MNR: AND-OR gate
XMNr1 r_m rst_cyc vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
XMNr2 rst_n clk_db r_n vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
XMNr3 r_n clk_b r_o vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
XMNr4 r_o dec_cyc vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
XMPr0 rst_n clk r_p vddd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=9.52e-13 ad=9.52e-13 ps=6.28e-06 pd=6.28e-06
XMPr1 rst_n rst_cyc r_p vddd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=9.52e-13 ad=9.52e-13 ps=6.28e-06 pd=6.28e-06
XMPr2 r_p clk_db vddd vddd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=9.52e-13 ad=9.52e-13 ps=6.28e-06 pd=6.28e-06
XMPr3 r_p clk_b vddd vddd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=9.52e-13 ad=9.52e-13 ps=6.28e-06 pd=6.28e-06
XMPr4 r_p dec_cyc vddd vddd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=9.52e-13 ad=9.52e-13 ps=6.28e-06 pd=6.28e-06
XMNro rst_ph rst_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPro rst_ph rst_n vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06

* INTEGRATION WINDOW
* A flip-flop on the falling edge of clk_d takes rst_cyc, so the window runs exactly one period, from the
* falling edge in the reset cycle to the next one. Master while clk_d is high, slave while it is low.
XMNm rst_cyc clk_d m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MNT: flip-flop gates
XMPm rst_cyc clk_db m1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMNm1 m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MNF: flip-flop inverters
XMPm1 m2 m1 vddd vddd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=3.74e-13 ad=3.74e-13 ps=2.88e-06 pd=2.88e-06
XMNm2 m3 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPm2 m3 m2 vddd vddd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=3.74e-13 ad=3.74e-13 ps=2.88e-06 pd=2.88e-06
XMNmf m3 clk_db m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPmf m3 clk_d m1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMNs m2 clk_db s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPs m2 clk_d s1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMNs1 window s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPs1 window s1 vddd vddd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=3.74e-13 ad=3.74e-13 ps=2.88e-06 pd=2.88e-06
XMNs2 s3 window vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPs2 s3 window vddd vddd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=3.74e-13 ad=3.74e-13 ps=2.88e-06 pd=2.88e-06
XMNsf s3 clk_d s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPsf s3 clk_db s1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMNwb window_b window vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ size_switch_driver MNW: window buffer
XMPwb window_b window vddd vddd sg13_lv_pmos w=2.6u l=0.13u ng=1 as=8.84e-13 ad=8.84e-13 ps=5.88e-06 pd=5.88e-06
XMNwo int_ph window_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPwo int_ph window_b vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06

* SWAP PHASE
* Branch a takes the ramp on the rising edge of clk_d, half way through the window, until it closes.
XMNw0 swap_n clk_d w_m vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ size_switch_driver MNA: clk_d next to the output
XMNw1 w_m window vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMPw0 swap_n clk_d vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPw1 swap_n window vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMNwp swap_ph swap_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPwp swap_ph swap_n vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06
XMNwn swap_b swap_ph vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPwn swap_b swap_ph vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06

* BRANCH B ON THE RAMP
* Branch b charges the ramp from the reset to the swap. After the window neither branch is on the ramp,
* so the branches' offset current does not charge it while the comparator decides. The three terms are
* the reset in the decide cycle, the whole reset cycle, and the start of the window cycle before clk_d.
XMNb0 rampb_n dec_cyc b_m vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNR3
XMNb1 b_m clk_b b_n vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
XMNb2 b_n clk_db vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
XMNb3 rampb_n rst_cyc vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMNb4 rampb_n window b_o vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
XMNb5 b_o clk b_q vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
XMNb6 b_q clk_db vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
XMPb0 b_r dec_cyc vddd vddd sg13_lv_pmos w=4.2u l=0.13u ng=1 as=1.428e-12 ad=1.428e-12 ps=9.08e-06 pd=9.08e-06
XMPb1 b_r clk_b vddd vddd sg13_lv_pmos w=4.2u l=0.13u ng=1 as=1.428e-12 ad=1.428e-12 ps=9.08e-06 pd=9.08e-06
XMPb2 b_r clk_db vddd vddd sg13_lv_pmos w=4.2u l=0.13u ng=1 as=1.428e-12 ad=1.428e-12 ps=9.08e-06 pd=9.08e-06
XMPb3 b_s rst_cyc b_r vddd sg13_lv_pmos w=4.2u l=0.13u ng=1 as=1.428e-12 ad=1.428e-12 ps=9.08e-06 pd=9.08e-06
XMPb4 rampb_n window b_s vddd sg13_lv_pmos w=4.2u l=0.13u ng=1 as=1.428e-12 ad=1.428e-12 ps=9.08e-06 pd=9.08e-06
XMPb5 rampb_n clk b_s vddd sg13_lv_pmos w=4.2u l=0.13u ng=1 as=1.428e-12 ad=1.428e-12 ps=9.08e-06 pd=9.08e-06
XMPb6 rampb_n clk_db b_s vddd sg13_lv_pmos w=4.2u l=0.13u ng=1 as=1.428e-12 ad=1.428e-12 ps=9.08e-06 pd=9.08e-06
XMNbp rampb_ph rampb_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPbp rampb_ph rampb_n vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06
XMNbn rampb_b rampb_ph vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPbn rampb_b rampb_ph vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06

* STROBE
* The comparator decides in the high half of the cycle after the window, once the swap back has settled.
XMNst0 strobe_b clk_d st_m vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ size_switch_driver MNA: clk_d next to the output
XMNst1 st_m dec_cyc vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMPst0 strobe_b clk_d vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPst1 strobe_b dec_cyc vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMNsto strobe strobe_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPsto strobe strobe_b vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06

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
