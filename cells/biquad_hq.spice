.subckt biquad_hq s out vcm vret ib_s ib_1 ib_2 ib_0 ib_t c0 c1 c2 c3 c4 vdda vss

* CONVEYORS
xs vcm s s v1 t ib_s vdda vss ccii          ; summing node, z1 into C1, z2 into R_T
x1 v1 x1 x1 v2 vdda ib_1 vdda vss ccii      ; a1 through R1, z1 into C2
x2 v2 x2 x2 vdda vdda ib_2 vdda vss ccii    ; a0 through R2
x0 v2 x0 x0 vdda vdda ib_0 vdda vss ccii    ; DC path through R16
xt t xt xt vdda vdda ib_t vdda vss ccii     ; zero path through R12

* RESISTORS
xr1 x1 s vss rppd w=1u l=16.98u b=0      ; size_biquad B R1, 4433 ohm, predistorted
xr2 x2 s vss rppd w=1u l=5.29u b=0      ; size_biquad B R2, 1430 ohm, predistorted
xr16 x0 out vss rppd w=1u l=5.43u b=0  ; size_biquad B R16, 1465 ohm, predistorted
xrt t vret vss rppd w=1u l=7.60u b=0    ; size_biquad B RT, 2022 ohm, predistorted
xr12 xt out vss rppd w=1u l=23.49u b=0  ; size_biquad B R12, 6104 ohm, predistorted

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

* ESTIMATED WIRE LOAD
cw_s s vss 20f
cw_v1 v1 vss 30f
cw_v2 v2 vss 30f
cw_t t vss 10f
cw_x1 x1 vss 8f
cw_x2 x2 vss 8f
cw_x0 x0 vss 8f
cw_xt xt vss 8f
.ends
