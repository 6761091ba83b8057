.subckt switch_driver clk rst_cyc dec_cyc d0 d1 d2 d3 d4 rst_ph int_ph ret_ph ret_b swap_ph swap_b rampb_ph rampb_b strobe c0 c1 c2 c3 c4 vddd vss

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
* Every phase edge comes from clk or from a flip-flop on the falling edge of clk_d, never from an edge
* of rst_cyc or dec_cyc, so the controller's clock-to-output delay moves nothing. reset_hold takes
* dec_cyc there and starts the reset half a cycle into the decide cycle, after the latch has fired. The
* reset ends as clk falls in the reset cycle, one clk_d delay before the window opens.
XMNn dec_cyc clk_d n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MNT: flip-flop gates
XMPn dec_cyc clk_db n1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMNn1 n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MNF: flip-flop inverters
XMPn1 n2 n1 vddd vddd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=3.74e-13 ad=3.74e-13 ps=2.88e-06 pd=2.88e-06
XMNn2 n3 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPn2 n3 n2 vddd vddd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=3.74e-13 ad=3.74e-13 ps=2.88e-06 pd=2.88e-06
XMNnf n3 clk_db n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPnf n3 clk_d n1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMNo n2 clk_db o1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPo n2 clk_d o1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMNo1 reset_hold o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPo1 reset_hold o1 vddd vddd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=3.74e-13 ad=3.74e-13 ps=2.88e-06 pd=2.88e-06
XMNo2 o3 reset_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPo2 o3 reset_hold vddd vddd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=3.74e-13 ad=3.74e-13 ps=2.88e-06 pd=2.88e-06
XMNof o3 clk_d o1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPof o3 clk_db o1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMNr0 r_e rst_cyc vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ size_switch_driver MNA: NAND2 of rst_cyc and clk_b
XMNr1 end_b clk_b r_e vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMPr0 end_b rst_cyc vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPr1 end_b clk_b vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMNr2 r_f reset_hold vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ size_switch_driver MNA: NAND2 of reset_hold and end_b
XMNr3 rst_n end_b r_f vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMPr2 rst_n reset_hold vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPr3 rst_n end_b vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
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

* INTEGRATE AND RETURN, NON-OVERLAPPING
* MI takes R1 to vss and MV returns it to vcm. MV opens with the reset, 25 ns ahead of the window, and
* closes only once int_ph has fallen, so the two never conduct together and vcm does not sag. Both
* edges of int_ph then follow the window's through the same three gates.
XMNi1 int_n window_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ size_switch_driver MNN: NOR2 pull-down
XMNi2 int_n ret_ph vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XMPi1 i_m ret_ph vddd vddd sg13_lv_pmos w=2.6u l=0.13u ng=1 as=8.84e-13 ad=8.84e-13 ps=5.88e-06 pd=5.88e-06 $ size_switch_driver MPN: NOR2 pull-up, two in series
XMPi2 int_n window_b i_m vddd sg13_lv_pmos w=2.6u l=0.13u ng=1 as=8.84e-13 ad=8.84e-13 ps=5.88e-06 pd=5.88e-06
XMNib int_b int_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ size_switch_driver MNW
XMPib int_b int_n vddd vddd sg13_lv_pmos w=2.6u l=0.13u ng=1 as=8.84e-13 ad=8.84e-13 ps=5.88e-06 pd=5.88e-06
XMNwo int_ph int_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPwo int_ph int_b vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06
XMNv1 ret_n window vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MNF: NOR3 of window, reset_hold and int_ph
XMNv2 ret_n reset_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMNv3 ret_n int_ph vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPv1 v_m int_ph vddd vddd sg13_lv_pmos w=3.3u l=0.13u ng=1 as=1.122e-12 ad=1.122e-12 ps=7.28e-06 pd=7.28e-06 $ size_switch_driver MPF3: NOR3 pull-up, three in series
XMPv2 v_n reset_hold v_m vddd sg13_lv_pmos w=3.3u l=0.13u ng=1 as=1.122e-12 ad=1.122e-12 ps=7.28e-06 pd=7.28e-06
XMPv3 ret_n window v_n vddd sg13_lv_pmos w=3.3u l=0.13u ng=1 as=1.122e-12 ad=1.122e-12 ps=7.28e-06 pd=7.28e-06
XMNvb ret_b ret_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPvb ret_b ret_n vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06
XMNvo ret_ph ret_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPvo ret_ph ret_b vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06

* SWAP LATCH
* half follows the window while clk_d is high, so it rises on the rising edge of clk_d in the middle of
* the window and holds until the rising edge in the decide cycle.
XMNh window clk_d h1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MNT
XMPh window clk_db h1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMNh1 h2 h1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MNF
XMPh1 h2 h1 vddd vddd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=3.74e-13 ad=3.74e-13 ps=2.88e-06 pd=2.88e-06
XMNh2 half h2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ size_switch_driver MNW
XMPh2 half h2 vddd vddd sg13_lv_pmos w=2.6u l=0.13u ng=1 as=8.84e-13 ad=8.84e-13 ps=5.88e-06 pd=5.88e-06
XMNhf half clk_db h1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPhf half clk_d h1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* SWAP PHASES
* Branch a takes the ramp and branch b leaves it on the same edge of half, each through one gate and two
* inverters of equal strength, so the swap has neither a gap nor an overlap. Branch a leaves the ramp on
* the edge that opens MI, one stage behind it. Branch b joins the ramp with the reset. Of its three
* terms, each covers the edges of the other two, so b_on cannot glitch at a cycle boundary.
XMNa1 swap_n half a_m vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNS: NAND2, half next to the output
XMNa2 a_m int_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
XMPa1 swap_n half vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPa2 swap_n int_n vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMNwp swap_ph swap_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPwp swap_ph swap_n vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06
XMNwn swap_b swap_ph vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPwn swap_b swap_ph vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06
XMNq1 hold_b rst_cyc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ size_switch_driver MNF: NOR3 of reset_hold, rst_cyc and window
XMNq2 hold_b window vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMNq3 hold_b reset_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
XMPq1 q_m rst_cyc vddd vddd sg13_lv_pmos w=3.3u l=0.13u ng=1 as=1.122e-12 ad=1.122e-12 ps=7.28e-06 pd=7.28e-06 $ size_switch_driver MPF3
XMPq2 q_n reset_hold q_m vddd sg13_lv_pmos w=3.3u l=0.13u ng=1 as=1.122e-12 ad=1.122e-12 ps=7.28e-06 pd=7.28e-06
XMPq3 hold_b window q_n vddd sg13_lv_pmos w=3.3u l=0.13u ng=1 as=1.122e-12 ad=1.122e-12 ps=7.28e-06 pd=7.28e-06
XMNb1 rampb_n half vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ size_switch_driver MNA: NOR2, single pull-down matched to the NAND2 pair
XMNb2 rampb_n hold_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XMPb1 b_m hold_b vddd vddd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=9.52e-13 ad=9.52e-13 ps=6.28e-06 pd=6.28e-06
XMPb2 rampb_n half b_m vddd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=9.52e-13 ad=9.52e-13 ps=6.28e-06 pd=6.28e-06
XMNbn rampb_b rampb_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPbn rampb_b rampb_n vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06
XMNbp rampb_ph rampb_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ size_switch_driver MNO
XMPbp rampb_ph rampb_b vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06

* STROBE
* The comparator decides in the high half of the decide cycle. dec_cyc falls only a clock-to-output delay
* after the next rising edge, which can come after clk_d, so o3 (reset_hold low) closes the strobe there.
XMNst0 strobe_b clk_d st_m vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06 $ size_switch_driver MNR: NAND3, clk_d next to the output
XMNst1 st_m dec_cyc st_n vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
XMNst2 st_n o3 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
XMPst0 strobe_b clk_d vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPst1 strobe_b dec_cyc vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
XMPst2 strobe_b o3 vddd vddd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=4.76e-13 ad=4.76e-13 ps=3.48e-06 pd=3.48e-06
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
