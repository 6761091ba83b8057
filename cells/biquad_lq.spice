.subckt biquad_lq s out vcm vret ib_s ib_1 ib_2 ib_0 ib_t c0 c1 c2 c3 c4 vdda vss

* CONVEYORS
xs vcm s s v1 t ib_s vdda vss ccii          ; summing node, z1 into C1, z2 into R_T
x1 v1 x1 x1 v2 ib_1 vdda vss ccii_single    ; a1 through R1, z1 into C2
x2 v2 x2 x2 ib_2 vdda vss ccii_follower     ; a0 through R2
x0 v2 x0 x0 ib_0 vdda vss ccii_follower     ; DC path through R16
xt t xt xt ib_t vdda vss ccii_follower      ; zero path through R12

* RESISTORS
xr1 x1 s vss rppd w=1u l=8.53u b=0      ; size_biquad A R1, 2260 ohm, predistorted
xr2 x2 s vss rppd w=1u l=8.67u b=0      ; size_biquad A R2, 2298 ohm, predistorted
xr16 x0 out vss rppd w=1u l=8.67u b=0  ; size_biquad A R16, 2298 ohm, predistorted
xrt t vret vss rppd w=1u l=9.01u b=0    ; size_biquad A RT, 2384 ohm, predistorted
xr12 xt out vss rppd w=1u l=328.30u b=0  ; size_biquad A R12, 84411 ohm, predistorted

* C1, 6 TRIM ARRAYS
xc1_0 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_1 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_2 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_3 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_4 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_5 v1 c0 c1 c2 c3 c4 vss trim_array

* C2, 13 TRIM ARRAYS
xc2_0 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_1 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_2 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_3 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_4 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_5 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_6 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_7 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_8 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_9 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_10 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_11 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_12 v2 c0 c1 c2 c3 c4 vss trim_array

* ESTIMATED WIRE LOAD
cw_s s vss 20f
cw_v1 v1 vss 300f     ; 30 fF of node wiring and 45 fF of top-plate wiring an array, as extracted in section B
cw_v2 v2 vss 615f
cw_t t vss 10f
cw_x1 x1 vss 8f
cw_x2 x2 vss 8f
cw_x0 x0 vss 8f
cw_xt xt vss 8f
.ends
