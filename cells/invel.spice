.subckt invel iin iout iref clk rst_cyc dec_cyc busy d0 d1 d2 d3 d4 cmp vdda vddd vss

* BIAS AND TAPS
xbias iref busy ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ibr ibc vcm vrst vref vdda vss bias

* FILTER
xa iin sab vcm vret_a ib0 ib1 ib2 ib3 ib4 c0 c1 c2 c3 c4 vdda vss biquad_lq
xb sab sbo vcm vret_b ib5 ib6 ib7 ib8 ib9 c0 c1 c2 c3 c4 vdda vss biquad_hq
xout vcm sbo sbo iout ib10 vdda vss ccii_single ; output stage, z1 is the pin
* Each section returns its R_T to a buffer of its own. With one shared return, the input-level
* current of section A crossed into section B through the rising Z_X of the buffer and cost
* 10 dB of attenuation at 200 MHz.
xret_a vcm vret_a vret_a ib11 vdda vss ccii_follower
xret_b vcm vret_b vret_b ib12 vdda vss ccii_follower

* CALIBRATION
xcal clk rst_cyc dec_cyc busy d0 d1 d2 d3 d4 c0 c1 c2 c3 c4 ramp vcm vrst vref ibr ibc cmp vdda vddd vss calibration

* ESTIMATED WIRE LOAD
cw_sab sab vss 30f
cw_sbo sbo vss 30f
cw_vret_a vret_a vss 20f
cw_vret_b vret_b vss 20f
cw_vcm vcm vss 50f
cw_ramp ramp vss 15f
.ends
