.subckt biquad_hq s out vcm vret ib_s ib_1 ib_2 ib_0 ib_t c0 c1 c2 c3 c4 vdda vss

* CONVEYORS
xs vcm s s v1 t ib_s vdda vss ccii          ; summing node, z1 into C1, z2 into R_T
x1 v1 x1 x1 v2 ib_1 vdda vss ccii_single    ; a1 through R1, z1 into C2
x2 v2 x2 x2 ib_2 vdda vss ccii_follower     ; a0 through R2
x0 v2 x0 x0 ib_0 vdda vss ccii_follower     ; DC path through R16
xt t xt xt ib_t vdda vss ccii_follower      ; zero path through R12

* RESISTORS
xr1 x1 s vss rppd w=1u l=16.53u b=0      ; size_biquad B R1, 4317 ohm, predistorted
xr2 x2 s vss rppd w=1u l=4.21u b=0      ; size_biquad B R2, 1152 ohm, predistorted
xr16 x0 out vss rppd w=1u l=4.33u b=0  ; size_biquad B R16, 1181 ohm, predistorted
xrt t vret vss rppd w=1u l=7.08u b=0    ; size_biquad B RT, 1889 ohm, predistorted
xr12 xt out vss rppd w=1u l=23.66u b=0  ; size_biquad B R12, 6147 ohm, predistorted

* C1, 9 TRIM ARRAYS
xc1_0 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_1 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_2 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_3 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_4 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_5 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_6 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_7 v1 c0 c1 c2 c3 c4 vss trim_array
xc1_8 v1 c0 c1 c2 c3 c4 vss trim_array

* C2, 4 TRIM ARRAYS
xc2_0 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_1 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_2 v2 c0 c1 c2 c3 c4 vss trim_array
xc2_3 v2 c0 c1 c2 c3 c4 vss trim_array

.ends
