CCII copy bench: coefficient copies of section B's CCII S and CCII 1 on their resistors

.param vcm = {0.53*vdd}

Vdd vdda 0 {vdd}
Vcm cm 0 {vcm}

* CCII S
* X is the summing node, with R1 and R2 as drawn returning to the X nodes of CCII 1 and CCII 2.
Vys ys 0 {vcm}
Xs ys xs xs z1s z2s ibs vdda 0 ccii
Ibs ibs 0 10u
Vaxs s xs 0
Iin 0 s 0 ac 1
XR1s s cm 0 rppd w=1u l=16.58u b=0
XR2s s cm 0 rppd w=1u l=5.48u b=0
Cs s 0 50f
Vz1s z1s cm 0
Vz2s z2s cm 0

* CCII 1
* Y moves as C1 would, and X drives R1 into the summing node.
Vy1 yin1 0 {vcm} ac 1
Ry1 yin1 y1 1k
X1 y1 x1 x1 z11 ib1 vdda 0 ccii_single
Ib1 ib1 0 10u
Vax1 x1o x1 0
XR11 x1o cm 0 rppd w=1u l=16.58u b=0
C1 x1o 0 50f
Vz11 z11 cm 0

* CCII 1 DRIVEN AT X
* The same copy with a current into X and Y held, which leaves out the Miller current that X carries
* when it follows Y.
Vy2 y2 0 {vcm}
X2 y2 x2 x2 z12 ib2 vdda 0 ccii_single
Ib2 ib2 0 10u
Vax2 x2o x2 0
Ix2 0 x2o 0 ac 1
XR12 x2o cm 0 rppd w=1u l=16.58u b=0
C2 x2o 0 50f
Vz12 z12 cm 0

.control
set num_threads=1

* OFFSET CURRENTS OF THE COPIES
save i(vz1s) i(vz2s) i(vz11) i(vaxs) i(vax1) i(vz12) i(vax2)
op
let offset_s1_ua = -i(vz1s)*1e6
let offset_s2_ua = -i(vz2s)*1e6
let offset_single_ua = -i(vz11)*1e6
echo "offset_s1_ua = $&offset_s1_ua"
echo "offset_s2_ua = $&offset_s2_ua"
echo "offset_single_ua = $&offset_single_ua"

* COPY GAIN AT 1 MHZ AND PHASE AT 21.5 MHZ
* Currents are counted into each pin, so an exact copy has a gain of 1 and no phase.
ac dec 20 100k 100M
let g_s1 = -i(vz1s)/i(vaxs)
let g_s2 = -i(vz2s)/i(vaxs)
let g_single = -i(vz11)/i(vax1)
let g_single_ix = -i(vz12)/i(vax2)
foreach copy s1 s2 single single_ix
  unlet gain phase
  let copy_mag = mag(g_{$copy})
  let copy_ph = 180/pi*cph(g_{$copy})
  meas ac gain find copy_mag at=1e6 > /dev/null
  meas ac phase find copy_ph at=21.5e6 > /dev/null
  let copy_{$copy}_gain = gain
  let copy_{$copy}_deg = phase
end
echo "copy_s1_gain = $&copy_s1_gain"
echo "copy_s2_gain = $&copy_s2_gain"
echo "copy_single_gain = $&copy_single_gain"
echo "copy_s1_deg = $&copy_s1_deg"
echo "copy_s2_deg = $&copy_s2_deg"
echo "copy_single_deg = $&copy_single_deg"
echo "copy_single_ix_gain = $&copy_single_ix_gain"
echo "copy_single_ix_deg = $&copy_single_ix_deg"
.endc
.end
