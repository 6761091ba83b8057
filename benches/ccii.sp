CCII bench: loop gain of each variant at its heaviest and lightest loads, Y-to-X phase, X and z impedances, idle current

.param vcm = {0.53*vdd}
.param rload = 1.2k
.param rsweep = 1.86k
.param ipeak = 70u

* LOADS
* Each variant's loads are rppd as drawn (w 1 um), so they follow the corner's sheet resistance.
.param len_ccii_heavy = 2.69u     $ 765 ohm, section B's summing node
.param len_ccii_light = 4.53u     $ 1.24 kohm, section A's summing node with the 20 kohm source
.param len_single_heavy = 4.45u   $ 1.22 kohm, output conveyor
.param len_single_light = 16.58u  $ 4.33 kohm, CCII 1 of section B
.param len_follower_heavy = 5.48u $ 1.48 kohm, CCII 2 of section B

* SUPPLIES AND REFERENCES
Vdd vdda 0 {vdd}
Vddq vddq 0 {vdd}
Vdds vdds 0 {vdd}
Vddf vddf 0 {vdd}
Vddr vddr 0 {vdd}
Vcm cm 0 {vcm}

* LOOP GAIN
* xs is fed from x through 1 GH, so the loop is closed at DC and open from 10 Hz up, and the test voltage
* reaches xs through 1 F. The bias current reaches X from a current source, so the load carries no DC.
.subckt loopccii cm vdda params: len=1u ix=0
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs zn zn ib vdda 0 ccii
Ib ib 0 10u
XRl x cm 0 rppd w=1u l={len} b=0
Cl x 0 50f
Ix 0 x {ix}
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
Vz zn cm 0
.ends loopccii

.subckt loopsingle cm vdda params: len=1u ix=0
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs zn ib vdda 0 ccii_single
Ib ib 0 10u
XRl x cm 0 rppd w=1u l={len} b=0
Cl x 0 50f
Ix 0 x {ix}
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
Vz zn cm 0
.ends loopsingle

.subckt loopfollower cm vdda params: len=1u ix=0
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs ib vdda 0 ccii_follower
Ib ib 0 10u
XRl x cm 0 rppd w=1u l={len} b=0
Cl x 0 50f
Ix 0 x {ix}
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
.ends loopfollower

.subckt openfollower cm vdda
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs ib vdda 0 ccii_follower
Ib ib 0 10u
Cl x 0 50f
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
.ends openfollower

.subckt openccii cm vdda
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs zn zn ib vdda 0 ccii
Ib ib 0 10u
Cl x 0 50f
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
Vz zn cm 0
.ends openccii

.subckt loopreplica cm vdda params: ix=0
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs zn ib vdda 0 ccii_replica
Ib ib 0 10u
Rl x cm {rload}
Cl x 0 50f
Ix 0 x {ix}
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
Vz zn cm 0
.ends loopreplica

XL0 cm vdda loopccii len={len_ccii_heavy} ix=0
XLP cm vdda loopccii len={len_ccii_heavy} ix={ipeak}
XLN cm vdda loopccii len={len_ccii_heavy} ix={-ipeak}
XLL cm vdda loopccii len={len_ccii_light} ix=0
XLO cm vdda openccii
XS0 cm vdda loopsingle len={len_single_heavy} ix=0
XSP cm vdda loopsingle len={len_single_heavy} ix={ipeak}
XSN cm vdda loopsingle len={len_single_heavy} ix={-ipeak}
XSL cm vdda loopsingle len={len_single_light} ix=0
XF0 cm vdda loopfollower len={len_follower_heavy} ix=0
XFP cm vdda loopfollower len={len_follower_heavy} ix={ipeak}
XFN cm vdda loopfollower len={len_follower_heavy} ix={-ipeak}
XFL cm vdda openfollower
XP0 cm vdda loopreplica ix=0
XPP cm vdda loopreplica ix={ipeak}
XPN cm vdda loopreplica ix={-ipeak}

* Y-TO-X RESPONSE AT THE HEAVIEST LOAD
.subckt yccii cm vdda params: len=1u ix=0
Vy yin 0 {vcm} ac 1
Ry yin y 1k
Xdut y x x zn zn ib vdda 0 ccii
Ib ib 0 10u
XRl x cm 0 rppd w=1u l={len} b=0
Cl x 0 50f
Ix 0 x {ix}
Vz zn cm 0
.ends yccii

.subckt ysingle cm vdda params: len=1u ix=0
Vy yin 0 {vcm} ac 1
Ry yin y 1k
Xdut y x x zn ib vdda 0 ccii_single
Ib ib 0 10u
XRl x cm 0 rppd w=1u l={len} b=0
Cl x 0 50f
Ix 0 x {ix}
Vz zn cm 0
.ends ysingle

.subckt yfollower cm vdda params: len=1u ix=0
Vy yin 0 {vcm} ac 1
Ry yin y 1k
Xdut y x x ib vdda 0 ccii_follower
Ib ib 0 10u
XRl x cm 0 rppd w=1u l={len} b=0
Cl x 0 50f
Ix 0 x {ix}
.ends yfollower

XB0 cm vdda yccii len={len_ccii_heavy} ix=0
XBP cm vdda yccii len={len_ccii_heavy} ix={ipeak}
XBN cm vdda yccii len={len_ccii_heavy} ix={-ipeak}
XBS0 cm vdda ysingle len={len_single_heavy} ix=0
XBSP cm vdda ysingle len={len_single_heavy} ix={ipeak}
XBSN cm vdda ysingle len={len_single_heavy} ix={-ipeak}
XBF0 cm vdda yfollower len={len_follower_heavy} ix=0
XBFP cm vdda yfollower len={len_follower_heavy} ix={ipeak}
XBFN cm vdda yfollower len={len_follower_heavy} ix={-ipeak}

* X IMPEDANCE, Y-TO-X ERROR AND Z1 CURRENT GAIN ACROSS THE WINDOW
* The load returns to vcm through 1.86 kohm, so the window's ends carry the 70 uA peak.
.subckt xcell cm vdda params: ylevel=0.6
Vy yin 0 {ylevel}
Ry yin y 1k
Xdut y x x z1 zn ib vdda 0 ccii
Ib ib 0 10u
Vax xo x 0
Iinj 0 xo 0 ac 1
Rl xo cm {rsweep}
Cl xo 0 50f
Vaz z1 cm 0
Vz zn cm 0
.ends xcell
XDL cm vdda xcell ylevel={vcm-0.13}
XDM cm vdda xcell ylevel={vcm}
XDH cm vdda xcell ylevel={vcm+0.13}

.subckt xsingle cm vdda
Vy y 0 {vcm}
Xdut y x x z1 ib vdda 0 ccii_single
Ib ib 0 10u
Vax xo x 0
Iinj 0 xo 0 ac 1
Rl xo cm {rsweep}
Cl xo 0 50f
Vaz z1 cm 0
.ends xsingle
XDS cm vdda xsingle

* COPY OF CCII 1 WITH X FOLLOWING Y
* As in section B, Y carries the signal and X drives R1, so the Miller current that X carries is in the
* X current but not in the copy.
.subckt fsingle cm vdda params: len=1u
Vy yin 0 {vcm} ac 1
Ry yin y 1k
Xdut y x x z1 ib vdda 0 ccii_single
Ib ib 0 10u
Vax xo x 0
XRl xo cm 0 rppd w=1u l={len} b=0
Cl xo 0 50f
Vaz z1 cm 0
.ends fsingle
XFS cm vdda fsingle len={len_single_light}

* Z OUTPUT RESISTANCE AT THE WINDOW'S ENDS
.subckt zccii cm vdda params: level=0.6 len=1u
Vy y 0 {vcm}
Xdut y x x z1 z2 ib vdda 0 ccii
Ib ib 0 10u
XRl x cm 0 rppd w=1u l={len} b=0
Cl x 0 50f
Vz1 z1 0 {level} ac 1
Vz2 z2 0 {level} ac 1
.ends zccii

.subckt zsingle cm vdda params: level=0.6 len=1u
Vy y 0 {vcm}
Xdut y x x z1 ib vdda 0 ccii_single
Ib ib 0 10u
XRl x cm 0 rppd w=1u l={len} b=0
Cl x 0 50f
Vz1 z1 0 {level} ac 1
.ends zsingle

XZL cm vdda zccii level={vcm-0.13} len={len_ccii_heavy}
XZH cm vdda zccii level={vcm+0.13} len={len_ccii_heavy}
XZSL cm vdda zsingle level={vcm-0.13} len={len_single_light}
XZSH cm vdda zsingle level={vcm+0.13} len={len_single_light}

* Y-TO-X OFFSET OF THE REPLICA CONVEYOR
Xro yrep xrep xrep zrep ibrep vdda 0 ccii_replica
Ibrep ibrep 0 10u
Vyrep yrep 0 {vcm}
Rlrep xrep cm {rload}
Vzrep zrep cm 0

* IDLE CELLS ON THEIR OWN SUPPLIES
XQ yq xq xq zq zq ibq vddq 0 ccii
Ibq ibq 0 10u
Vyq yq 0 {vcm}
XRlq xq cm 0 rppd w=1u l={len_ccii_heavy} b=0
Vzq zq cm 0
XQS yqs xqs xqs zqs ibqs vdds 0 ccii_single
Ibqs ibqs 0 10u
Vyqs yqs 0 {vcm}
XRlqs xqs cm 0 rppd w=1u l={len_single_heavy} b=0
Vzqs zqs cm 0
XQF yqf xqf xqf ibqf vddf 0 ccii_follower
Ibqf ibqf 0 10u
Vyqf yqf 0 {vcm}
XRlqf xqf cm 0 rppd w=1u l={len_follower_heavy} b=0
XQR yqr xqr xqr zqr ibqr vddr 0 ccii_replica
Ibqr ibqr 0 10u
Vyqr yqr 0 {vcm}
Rlqr xqr cm {rload}
Vzqr zqr cm 0

.control
set num_threads=1

* OFFSETS
save v(cm) v(xdh.x) v(xdh.y) v(xdm.x) v(xdm.y) v(xdl.x) v(xdl.y) v(xrep)
op
let err_lo_mv = (v(xdl.x) - v(xdl.y))*1e3
let err_mid_mv = (v(xdm.x) - v(xdm.y))*1e3
let err_hi_mv = (v(xdh.x) - v(xdh.y))*1e3
let err_replica_mv = (v(xrep) - v(cm))*1e3
echo "err_lo_mv = $&err_lo_mv"
echo "err_mid_mv = $&err_mid_mv"
echo "err_hi_mv = $&err_hi_mv"
echo "err_replica_mv = $&err_replica_mv"

* IDLE CURRENTS
* Taken from a short transient, since a failed operating point would pass silently as a transient one.
save i(vddq) i(vdds) i(vddf) i(vddr)
tran 0.2n 20n 0 0.5n
meas tran idd avg i(vddq) from=10n to=20n > /dev/null
meas tran idd_s avg i(vdds) from=10n to=20n > /dev/null
meas tran idd_f avg i(vddf) from=10n to=20n > /dev/null
meas tran idd_r avg i(vddr) from=10n to=20n > /dev/null
let idd_ua = -idd*1e6
let idd_single_ua = -idd_s*1e6
let idd_follower_ua = -idd_f*1e6
let idd_replica_ua = -idd_r*1e6
let idd_conveyors_ma = (2*idd_ua + 3*idd_single_ua + 8*idd_follower_ua)/1e3
echo "idd_ua = $&idd_ua"
echo "idd_single_ua = $&idd_single_ua"
echo "idd_follower_ua = $&idd_follower_ua"
echo "idd_replica_ua = $&idd_replica_ua"
echo "idd_conveyors_ma = $&idd_conveyors_ma"

save v(xl0.x) v(xl0.xs) v(xlp.x) v(xlp.xs) v(xln.x) v(xln.xs) v(xll.x) v(xll.xs) v(xlo.x) v(xlo.xs) v(xs0.x) v(xs0.xs) v(xsp.x) v(xsp.xs) v(xsn.x) v(xsn.xs) v(xsl.x) v(xsl.xs) v(xf0.x) v(xf0.xs) v(xfp.x) v(xfp.xs) v(xfn.x) v(xfn.xs) v(xfl.x) v(xfl.xs) v(xp0.x) v(xp0.xs) v(xpp.x) v(xpp.xs) v(xpn.x) v(xpn.xs) v(xb0.x) v(xb0.y) v(xbp.x) v(xbp.y) v(xbn.x) v(xbn.y) v(xbs0.x) v(xbs0.y) v(xbsp.x) v(xbsp.y) v(xbsn.x) v(xbsn.y) v(xbf0.x) v(xbf0.y) v(xbfp.x) v(xbfp.y) v(xbfn.x) v(xbfn.y) v(xdl.x) v(xdm.x) v(xdh.x) i(v.xdl.vax) i(v.xdm.vax) i(v.xdh.vax) i(v.xdm.vaz) i(v.xds.vax) i(v.xds.vaz) i(v.xfs.vax) i(v.xfs.vaz) i(v.xzl.vz1) i(v.xzl.vz2) i(v.xzh.vz1) i(v.xzh.vz2) i(v.xzsl.vz1) i(v.xzsh.vz1)
ac dec 40 10 20G

* LOOP GAIN AND MARGIN
* A measure that fails keeps its old value, so each one is cleared first and a miss voids the run.
* The heaviest loads come first, and the worst of them is kept as it goes.
let pm_worst = 360
let ugf_worst = 0
let count = 0
foreach cell xl0 xlp xln xs0 xsp xsn xf0 xfp xfn xp0 xpp xpn xll xlo xsl xfl
  unlet ugf ph_ugf
  let loop = v({$cell}.x)/v({$cell}.xs)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1 > /dev/null
  meas ac ph_ugf find loop_ph at=ugf > /dev/null
  let pm = 180 + ph_ugf - loop_ph[0]
  let pm_{$cell} = pm
  let ugf_{$cell} = ugf
  if pm < pm_worst
    let pm_worst = pm
    let ugf_worst = ugf
  end
  let count = count + 1
  if count = 12
    let phase_margin_deg = pm_worst
    let ugf_ghz = ugf_worst/1e9
  end
end

* lowest crossing and margin at the heaviest load, margin at the lightest
let ugf_ccii_mhz = min(ugf_xl0, min(ugf_xlp, ugf_xln))/1e6
let ugf_single_mhz = min(ugf_xs0, min(ugf_xsp, ugf_xsn))/1e6
let ugf_follower_mhz = min(ugf_xf0, min(ugf_xfp, ugf_xfn))/1e6
let pm_ccii_heavy_deg = min(pm_xl0, min(pm_xlp, pm_xln))
let pm_single_heavy_deg = min(pm_xs0, min(pm_xsp, pm_xsn))
let pm_follower_heavy_deg = min(pm_xf0, min(pm_xfp, pm_xfn))
let pm_replica_deg = min(pm_xp0, min(pm_xpp, pm_xpn))
let pm_ccii_light_deg = pm_xll
let pm_single_light_deg = pm_xsl
let pm_follower_light_deg = pm_xfl
let margin_open_ccii_deg = pm_xlo
let ugf_heavy_mhz = min(ugf_ccii_mhz, min(ugf_single_mhz, ugf_follower_mhz))
let pm_heavy_deg = min(pm_ccii_heavy_deg, min(pm_single_heavy_deg, pm_follower_heavy_deg))
let pm_light_deg = min(pm_ccii_light_deg, min(pm_single_light_deg, pm_follower_light_deg))

* Y TO X AT 21.5 MHZ
foreach cell xb0 xbp xbn xbs0 xbsp xbsn xbf0 xbfp xbfn
  unlet yx
  let gyx_ph = 180/pi*cph(v({$cell}.x)/v({$cell}.y))
  meas ac yx find gyx_ph at=21.5e6 > /dev/null
  let yx_{$cell} = yx
end
let yx_phase_deg = yx_xb0
let yx_phase_in_deg = yx_xbp
let yx_phase_out_deg = yx_xbn
let yx_phase_single_deg = yx_xbs0
let yx_phase_single_in_deg = yx_xbsp
let yx_phase_single_out_deg = yx_xbsn
let yx_phase_follower_deg = yx_xbf0
let yx_phase_follower_in_deg = yx_xbfp
let yx_phase_follower_out_deg = yx_xbfn
let yx_shift_ccii_deg = max(abs(yx_xbp - yx_xb0), abs(yx_xbn - yx_xb0))
let yx_shift_single_deg = max(abs(yx_xbsp - yx_xbs0), abs(yx_xbsn - yx_xbs0))
let yx_shift_follower_deg = max(abs(yx_xbfp - yx_xbf0), abs(yx_xbfn - yx_xbf0))
let yx_idle_deg = min(yx_xb0, min(yx_xbs0, yx_xbf0))
let yx_shift_deg = max(yx_shift_ccii_deg, max(yx_shift_single_deg, yx_shift_follower_deg))
let gyx_db = db(v(xb0.x)/v(xb0.y))
let gyx_edge = gyx_db[0] - 3
meas ac bw_yx when gyx_db=gyx_edge fall=1 > /dev/null
let bw_yx_ghz = bw_yx/1e9

* X IMPEDANCE FROM THE CURRENT INTO THE PIN
let zlo = v(xdl.x)/i(v.xdl.vax)
let zmid = v(xdm.x)/i(v.xdm.vax)
let zhi = v(xdh.x)/i(v.xdh.vax)
let rx_lo_ohm = mag(zlo[0])
let rx_mid_ohm = mag(zmid[0])
let rx_hi_ohm = mag(zhi[0])
let zmid_mag = mag(zmid)
meas ac zx_ohm find zmid_mag at=21.5e6 > /dev/null
let zmid_ph = 180/pi*cph(zmid)
meas ac zx_deg find zmid_ph at=21.5e6 > /dev/null

* CURRENT GAIN FROM X TO Z1
let gxz = -i(v.xdm.vaz)/i(v.xdm.vax)
let gain_xz = mag(gxz[0])
let gxz_db = db(gxz)
let gxz_edge = gxz_db[0] - 3
meas ac bw_xz when gxz_db=gxz_edge fall=1 > /dev/null
let bw_xz_ghz = bw_xz/1e9
let gxz_ph = 180/pi*cph(gxz)
meas ac xz_phase_deg find gxz_ph at=21.5e6 > /dev/null
let gxz_single_ph = 180/pi*cph(-i(v.xds.vaz)/i(v.xds.vax))
meas ac xz_phase_single_deg find gxz_single_ph at=21.5e6 > /dev/null
let copy_phase_deg = max(abs(xz_phase_deg), abs(xz_phase_single_deg))

* COPY OF CCII 1 WITH X FOLLOWING Y
let gfs = -i(v.xfs.vaz)/i(v.xfs.vax)
let gain_follow_single = mag(gfs[0])
let gfs_ph = 180/pi*cph(gfs)
meas ac follow_phase_single_deg find gfs_ph at=21.5e6 > /dev/null
let copy_follow_phase_deg = abs(follow_phase_single_deg)

* Z OUTPUT RESISTANCE
let rout_z1_lo_mohm = 1e-6/mag(i(v.xzl.vz1)[0])
let rout_z2_lo_mohm = 1e-6/mag(i(v.xzl.vz2)[0])
let rout_z1_hi_mohm = 1e-6/mag(i(v.xzh.vz1)[0])
let rout_z2_hi_mohm = 1e-6/mag(i(v.xzh.vz2)[0])
let rout_single_lo_mohm = 1e-6/mag(i(v.xzsl.vz1)[0])
let rout_single_hi_mohm = 1e-6/mag(i(v.xzsh.vz1)[0])
let rout_min_mohm = min(min(min(rout_z1_lo_mohm, rout_z1_hi_mohm), min(rout_z2_lo_mohm, rout_z2_hi_mohm)), min(rout_single_lo_mohm, rout_single_hi_mohm))

* Z OUTPUT CONDUCTANCE
* A booster loop near its edge shows as negative conductance at the copy's output, which a resistive
* load of a few kohm turns into oscillation, so the real part must stay positive over the whole sweep.
let gz_z1_lo = vecmin(real(-i(v.xzl.vz1)))
let gz_z2_lo = vecmin(real(-i(v.xzl.vz2)))
let gz_z1_hi = vecmin(real(-i(v.xzh.vz1)))
let gz_z2_hi = vecmin(real(-i(v.xzh.vz2)))
let gz_single_lo = vecmin(real(-i(v.xzsl.vz1)))
let gz_single_hi = vecmin(real(-i(v.xzsh.vz1)))
let zout_g_min_us = 1e6*min(min(min(gz_z1_lo, gz_z1_hi), min(gz_z2_lo, gz_z2_hi)), min(gz_single_lo, gz_single_hi))

echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_ghz = $&ugf_ghz"
echo "ugf_ccii_mhz = $&ugf_ccii_mhz"
echo "ugf_single_mhz = $&ugf_single_mhz"
echo "ugf_follower_mhz = $&ugf_follower_mhz"
echo "pm_ccii_heavy_deg = $&pm_ccii_heavy_deg"
echo "pm_single_heavy_deg = $&pm_single_heavy_deg"
echo "pm_follower_heavy_deg = $&pm_follower_heavy_deg"
echo "pm_replica_deg = $&pm_replica_deg"
echo "pm_ccii_light_deg = $&pm_ccii_light_deg"
echo "pm_single_light_deg = $&pm_single_light_deg"
echo "pm_follower_light_deg = $&pm_follower_light_deg"
echo "margin_open_ccii_deg = $&margin_open_ccii_deg"
echo "ugf_heavy_mhz = $&ugf_heavy_mhz"
echo "pm_heavy_deg = $&pm_heavy_deg"
echo "pm_light_deg = $&pm_light_deg"
echo "yx_phase_deg = $&yx_phase_deg"
echo "yx_phase_in_deg = $&yx_phase_in_deg"
echo "yx_phase_out_deg = $&yx_phase_out_deg"
echo "yx_phase_single_deg = $&yx_phase_single_deg"
echo "yx_phase_single_in_deg = $&yx_phase_single_in_deg"
echo "yx_phase_single_out_deg = $&yx_phase_single_out_deg"
echo "yx_phase_follower_deg = $&yx_phase_follower_deg"
echo "yx_phase_follower_in_deg = $&yx_phase_follower_in_deg"
echo "yx_phase_follower_out_deg = $&yx_phase_follower_out_deg"
echo "yx_shift_ccii_deg = $&yx_shift_ccii_deg"
echo "yx_shift_single_deg = $&yx_shift_single_deg"
echo "yx_shift_follower_deg = $&yx_shift_follower_deg"
echo "yx_idle_deg = $&yx_idle_deg"
echo "yx_shift_deg = $&yx_shift_deg"
echo "bw_yx_ghz = $&bw_yx_ghz"
echo "rx_lo_ohm = $&rx_lo_ohm"
echo "rx_mid_ohm = $&rx_mid_ohm"
echo "rx_hi_ohm = $&rx_hi_ohm"
echo "zx_ohm = $&zx_ohm"
echo "zx_deg = $&zx_deg"
echo "gain_xz = $&gain_xz"
echo "bw_xz_ghz = $&bw_xz_ghz"
echo "xz_phase_deg = $&xz_phase_deg"
echo "xz_phase_single_deg = $&xz_phase_single_deg"
echo "copy_phase_deg = $&copy_phase_deg"
echo "gain_follow_single = $&gain_follow_single"
echo "follow_phase_single_deg = $&follow_phase_single_deg"
echo "copy_follow_phase_deg = $&copy_follow_phase_deg"
echo "rout_z1_lo_mohm = $&rout_z1_lo_mohm"
echo "rout_z1_hi_mohm = $&rout_z1_hi_mohm"
echo "rout_z2_lo_mohm = $&rout_z2_lo_mohm"
echo "rout_z2_hi_mohm = $&rout_z2_hi_mohm"
echo "rout_single_lo_mohm = $&rout_single_lo_mohm"
echo "rout_single_hi_mohm = $&rout_single_hi_mohm"
echo "rout_min_mohm = $&rout_min_mohm"
echo "zout_g_min_us = $&zout_g_min_us"
.endc
.end
