CCII bench: loop gain at the heaviest load, X and z impedances, copy error, bandwidths, idle current

.param vcm = {0.53*vdd}
.param rload = 1.2k
.param rsweep = 1.86k
.param ipeak = 70u
.param icopy = 40u

* SUPPLIES AND REFERENCES
Vdd vdda 0 {vdd}
Vddq vddq 0 {vdd}
Vdds vdds 0 {vdd}
Vddf vddf 0 {vdd}
Vddr vddr 0 {vdd}
Vcm cm 0 {vcm}

* LOOP GAIN AT 0, +70 AND -70 UA THROUGH X
* xs is fed from x through 1 GH, so the loop is closed at DC and open above a few Hz,
* and the test voltage reaches xs through 1 F.
.subckt loopcell cm vdda ret
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs zn zn ib vdda 0 ccii
Ib ib 0 10u
Rl x ret {rload}
Cl x 0 50f
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
Vz zn cm 0
.ends loopcell
.subckt loopsingle cm vdda ret
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs zn ib vdda 0 ccii_single
Ib ib 0 10u
Rl x ret {rload}
Cl x 0 50f
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
Vz zn cm 0
.ends loopsingle
.subckt loopfollower cm vdda ret
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs ib vdda 0 ccii_follower
Ib ib 0 10u
Rl x ret {rload}
Cl x 0 50f
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
.ends loopfollower
.subckt loopreplica cm vdda ret
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs zn ib vdda 0 ccii_replica
Ib ib 0 10u
Rl x ret {rload}
Cl x 0 50f
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
Vz zn cm 0
.ends loopreplica
Vret0 ret0 0 {vcm}
Vretp retp 0 {vcm + ipeak*rload}
Vretn retn 0 {vcm - ipeak*rload}
XL0 cm vdda ret0 loopcell
XLP cm vdda retp loopcell
XLN cm vdda retn loopcell
XS0 cm vdda ret0 loopsingle
XSP cm vdda retp loopsingle
XSN cm vdda retn loopsingle
XF0 cm vdda ret0 loopfollower
XFP cm vdda retp loopfollower
XFN cm vdda retn loopfollower
XP0 cm vdda ret0 loopreplica
XPP cm vdda retp loopreplica
XPN cm vdda retn loopreplica

* LOOP GAIN WITH X NEARLY OPEN
* The return switch of the replica and the vret buffers leave X loaded by little more than its wire.
.subckt opencell cm vdda params: rlight=1e9
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs zn zn ib vdda 0 ccii
Ib ib 0 10u
Rl x cm {rlight}
Cl x 0 50f
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
Vz zn cm 0
.ends opencell
.subckt openfollower cm vdda params: rlight=1e9
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs ib vdda 0 ccii_follower
Ib ib 0 10u
Rl x cm {rlight}
Cl x 0 50f
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
.ends openfollower
.subckt openreplica cm vdda params: rlight=1e9
Vy yin 0 {vcm}
Ry yin y 1k
Xdut y x xs zn ib vdda 0 ccii_replica
Ib ib 0 10u
Rl x cm {rlight}
Cl x 0 50f
Lb x xs 1G
Cb xs inj 1
Vinj inj 0 0 ac 1
Vz zn cm 0
.ends openreplica
XLO cm vdda opencell rlight=1e9
XLM cm vdda opencell rlight=20k
XFO cm vdda openfollower rlight=1e9
XFM cm vdda openfollower rlight=20k
XPO cm vdda openreplica rlight=1e9
XPM cm vdda openreplica rlight=20k

* RINGING AFTER A 10 MV STEP ON Y, X OPEN
Vyr yrin 0 pwl(0 {vcm} 40n {vcm} 40.05n {vcm+0.01})
XR yr xr xr zrn zrn ibr vdda 0 ccii
Ibr ibr 0 10u
Ryr yrin yr 1k
Clr xr 0 50f
Vzr zrn cm 0
XRF yrf xrf xrf ibrf vdda 0 ccii_follower
Ibrf ibrf 0 10u
Ryrf yrin yrf 1k
Clrf xrf 0 50f
XRP yrp xrp xrp zrp ibrp vdda 0 ccii_replica
Ibrp ibrp 0 10u
Ryrp yrin yrp 1k
Clrp xrp 0 50f
Vzrp zrp cm 0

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

* COPY ERROR WITH 40 UA INTO AND OUT OF X
.subckt copycell cm vdda ret
Vy y 0 {vcm}
Xdut y x x z1 z2 ib vdda 0 ccii
Ib ib 0 10u
Vax xo x 0
Rl xo ret {rload}
Vz1 z1 cm 0
Vz2 z2 cm 0
.ends copycell
.subckt copysingle cm vdda ret
Vy y 0 {vcm}
Xdut y x x z1 ib vdda 0 ccii_single
Ib ib 0 10u
Vax xo x 0
Rl xo ret {rload}
Vz1 z1 cm 0
.ends copysingle
Vcopyp copyp 0 {vcm + icopy*rload}
Vcopyn copyn 0 {vcm - icopy*rload}
XCI cm vdda copyp copycell
XCO cm vdda copyn copycell
XSI cm vdda copyp copysingle
XSO cm vdda copyn copysingle

* Y-TO-X OFFSET OF THE REPLICA CONVEYOR
Xro yrep xrep xrep zrep ibrep vdda 0 ccii_replica
Ibrep ibrep 0 10u
Vyrep yrep 0 {vcm}
Rlrep xrep cm {rload}
Vzrep zrep cm 0

* Y-TO-X RESPONSE AT THE HEAVIEST LOAD, AT 0, +70 AND -70 UA THROUGH X
.subckt ycell cm vdda ret
Vy yin 0 {vcm} ac 1
Ry yin y 1k
Xdut y x x zn zn ib vdda 0 ccii
Ib ib 0 10u
Rl x ret {rload}
Cl x 0 50f
Vz zn cm 0
.ends ycell
.subckt yfollower cm vdda ret
Vy yin 0 {vcm} ac 1
Ry yin y 1k
Xdut y x x ib vdda 0 ccii_follower
Ib ib 0 10u
Rl x ret {rload}
Cl x 0 50f
.ends yfollower
XB0 cm vdda ret0 ycell
XBP cm vdda retp ycell
XBN cm vdda retn ycell
XBF cm vdda ret0 yfollower

* Z OUTPUT RESISTANCE
.subckt zcell cm vdda params: z1level=0.6 z2level=0.6
Vy y 0 {vcm}
Xdut y x x z1 z2 ib vdda 0 ccii
Ib ib 0 10u
Rl x cm {rload}
Cl x 0 50f
Vz1 z1 0 {z1level} ac 1
Vz2 z2 0 {z2level} ac 1
.ends zcell
XZL cm vdda zcell z1level={vcm-0.13} z2level={vcm-0.13}
XZH cm vdda zcell z1level={vcm+0.13} z2level={vcm+0.13}
XZWL cm vdda zcell z1level={vcm-0.2} z2level={vcm}
XZWH cm vdda zcell z1level={vcm+0.2} z2level={vcm}

* IDLE CELLS ON THEIR OWN SUPPLIES
XQ yq xq xq zq zq ibq vddq 0 ccii
Ibq ibq 0 10u
Vyq yq 0 {vcm}
Rlq xq cm {rload}
Clq xq 0 50f
Vzq zq cm 0
XQS yqs xqs xqs zqs ibqs vdds 0 ccii_single
Ibqs ibqs 0 10u
Vyqs yqs 0 {vcm}
Rlqs xqs cm {rload}
Vzqs zqs cm 0
XQF yqf xqf xqf ibqf vddf 0 ccii_follower
Ibqf ibqf 0 10u
Vyqf yqf 0 {vcm}
Rlqf xqf cm {rload}
XQR yqr xqr xqr zqr ibqr vddr 0 ccii_replica
Ibqr ibqr 0 10u
Vyqr yqr 0 {vcm}
Rlqr xqr cm {rload}
Vzqr zqr cm 0

.control
set num_threads=1
save v(cm) v(xdh.x) v(xdh.y) v(xdm.x) v(xdm.y) v(xdl.x) v(xdl.y) v(xrep) i(v.xci.vax) i(v.xci.vz1) i(v.xci.vz2) i(v.xco.vax) i(v.xco.vz1) i(v.xco.vz2) i(v.xsi.vax) i(v.xsi.vz1) i(v.xso.vax) i(v.xso.vz1)
op
let err_lo_mv = (v(xdl.x) - v(xdl.y))*1e3
let err_mid_mv = (v(xdm.x) - v(xdm.y))*1e3
let err_hi_mv = (v(xdh.x) - v(xdh.y))*1e3
let err_replica_mv = (v(xrep) - v(cm))*1e3
echo "err_lo_mv = $&err_lo_mv"
echo "err_mid_mv = $&err_mid_mv"
echo "err_hi_mv = $&err_hi_mv"
echo "err_replica_mv = $&err_replica_mv"

* copy error of each coefficient copy against its own X current, currents into the pins
foreach cell xci xco xsi xso
  let copy_{$cell}_z1 = 100*(-i(v.{$cell}.vz1)/i(v.{$cell}.vax) - 1)
end
foreach cell xci xco
  let copy_{$cell}_z2 = 100*(-i(v.{$cell}.vz2)/i(v.{$cell}.vax) - 1)
end
let copy_z1_in_pct = copy_xci_z1
let copy_z1_out_pct = copy_xco_z1
let copy_z2_in_pct = copy_xci_z2
let copy_z2_out_pct = copy_xco_z2
let copy_single_in_pct = copy_xsi_z1
let copy_single_out_pct = copy_xso_z1
echo "copy_z1_in_pct = $&copy_z1_in_pct"
echo "copy_z1_out_pct = $&copy_z1_out_pct"
echo "copy_z2_in_pct = $&copy_z2_in_pct"
echo "copy_z2_out_pct = $&copy_z2_out_pct"
echo "copy_single_in_pct = $&copy_single_in_pct"
echo "copy_single_out_pct = $&copy_single_out_pct"

* ringing of an open X after the step on Y, and idle currents
* The transient carries every cell of the deck, so it is kept short and coarse: the ring
* sits near 0.5 GHz, and 25 ps still gives eighty points a period.
save v(xr) v(xrf) v(xrp) i(vddq) i(vdds) i(vddf) i(vddr)
tran 0.1n 70n 0 25p
meas tran idd avg i(vddq) from=20n to=40n > /dev/null
meas tran idd_s avg i(vdds) from=20n to=40n > /dev/null
meas tran idd_f avg i(vddf) from=20n to=40n > /dev/null
meas tran idd_r avg i(vddr) from=20n to=40n > /dev/null
let idd_ua = -idd*1e6
let idd_single_ua = -idd_s*1e6
let idd_follower_ua = -idd_f*1e6
let idd_replica_ua = -idd_r*1e6
echo "idd_ua = $&idd_ua"
echo "idd_single_ua = $&idd_single_ua"
echo "idd_follower_ua = $&idd_follower_ua"
echo "idd_replica_ua = $&idd_replica_ua"
meas tran ring pp v(xr) from=55n to=70n > /dev/null
meas tran ring_f pp v(xrf) from=55n to=70n > /dev/null
meas tran ring_p pp v(xrp) from=55n to=70n > /dev/null
let ring_ccii_uv = ring*1e6
let ring_follower_uv = ring_f*1e6
let ring_replica_uv = ring_p*1e6
echo "ring_ccii_uv = $&ring_ccii_uv"
echo "ring_follower_uv = $&ring_follower_uv"
echo "ring_replica_uv = $&ring_replica_uv"

save v(xl0.x) v(xl0.xs) v(xlp.x) v(xlp.xs) v(xln.x) v(xln.xs) v(xs0.x) v(xs0.xs) v(xsp.x) v(xsp.xs) v(xsn.x) v(xsn.xs) v(xf0.x) v(xf0.xs) v(xfp.x) v(xfp.xs) v(xfn.x) v(xfn.xs) v(xp0.x) v(xp0.xs) v(xpp.x) v(xpp.xs) v(xpn.x) v(xpn.xs) v(xlo.x) v(xlo.xs) v(xlm.x) v(xlm.xs) v(xfo.x) v(xfo.xs) v(xfm.x) v(xfm.xs) v(xpo.x) v(xpo.xs) v(xpm.x) v(xpm.xs) v(xb0.x) v(xb0.y) v(xbp.x) v(xbp.y) v(xbn.x) v(xbn.y) v(xbf.x) v(xbf.y) v(xdl.x) v(xdm.x) v(xdh.x) i(v.xdl.vax) i(v.xdm.vax) i(v.xdh.vax) i(v.xdm.vaz) i(v.xzl.vz1) i(v.xzl.vz2) i(v.xzh.vz1) i(v.xzh.vz2) i(v.xzwl.vz1) i(v.xzwh.vz1)
ac dec 20 10 100G

* loop gain and margin, worst over every variant and the three bias points
* A measure that fails keeps its old value, so each one is cleared first and a miss voids the run.
let pm_worst = 360
let ugf_worst = 0
foreach cell xl0 xlp xln xs0 xsp xsn xf0 xfp xfn xp0 xpp xpn
  unlet ugf ph_ugf
  let loop = v({$cell}.x)/v({$cell}.xs)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1 > /dev/null
  meas ac ph_ugf find loop_ph at=ugf > /dev/null
  let pm = 180 + ph_ugf - loop_ph[0]
  if pm < pm_worst
    let pm_worst = pm
    let ugf_worst = ugf
  end
end
let phase_margin_deg = pm_worst
let ugf_ghz = ugf_worst/1e9

* margin with X open and with 20 kohm, worst of the variants used with light loads
* The two-copy variant only drives a summing node, so its open-X margin is printed apart.
let pm_light = 360
foreach cell xlm xfo xfm xpo xpm
  unlet ugf ph_ugf
  let loop = v({$cell}.x)/v({$cell}.xs)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1 > /dev/null
  meas ac ph_ugf find loop_ph at=ugf > /dev/null
  let pm = 180 + ph_ugf - loop_ph[0]
  if pm < pm_light
    let pm_light = pm
  end
end
let margin_light_deg = pm_light
unlet ugf ph_ugf
let loop = v(xlo.x)/v(xlo.xs)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1 > /dev/null
meas ac ph_ugf find loop_ph at=ugf > /dev/null
let margin_open_ccii_deg = 180 + ph_ugf - loop_ph[0]

* X impedance from the current into the pin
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

* current gain from X to z1, current into each pin
let gxz = -i(v.xdm.vaz)/i(v.xdm.vax)
let gain_xz = mag(gxz[0])
let gxz_db = db(gxz)
let gxz_edge = gxz_db[0] - 3
meas ac bw_xz when gxz_db=gxz_edge fall=1 > /dev/null
let bw_xz_ghz = bw_xz/1e9
let gxz_ph = 180/pi*cph(gxz)
meas ac xz_phase_deg find gxz_ph at=21.5e6 > /dev/null

* Y to X at idle, with 70 uA into X and with 70 uA out of X, and the follower at idle
let gyx_db = db(v(xb0.x)/v(xb0.y))
let gyx_edge = gyx_db[0] - 3
meas ac bw_yx when gyx_db=gyx_edge fall=1 > /dev/null
let bw_yx_ghz = bw_yx/1e9
let gyx_ph = 180/pi*cph(v(xb0.x)/v(xb0.y))
meas ac yx_phase_deg find gyx_ph at=21.5e6 > /dev/null
let gyx_ph = 180/pi*cph(v(xbp.x)/v(xbp.y))
meas ac yx_phase_in_deg find gyx_ph at=21.5e6 > /dev/null
let gyx_ph = 180/pi*cph(v(xbn.x)/v(xbn.y))
meas ac yx_phase_out_deg find gyx_ph at=21.5e6 > /dev/null
let gyx_ph = 180/pi*cph(v(xbf.x)/v(xbf.y))
meas ac yx_phase_follower_deg find gyx_ph at=21.5e6 > /dev/null

* z output resistance
let rout_z1_lo_mohm = 1e-6/mag(i(v.xzl.vz1)[0])
let rout_z2_lo_mohm = 1e-6/mag(i(v.xzl.vz2)[0])
let rout_z1_hi_mohm = 1e-6/mag(i(v.xzh.vz1)[0])
let rout_z2_hi_mohm = 1e-6/mag(i(v.xzh.vz2)[0])
let rout_z1_wlo_mohm = 1e-6/mag(i(v.xzwl.vz1)[0])
let rout_z1_whi_mohm = 1e-6/mag(i(v.xzwh.vz1)[0])

echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_ghz = $&ugf_ghz"
echo "margin_light_deg = $&margin_light_deg"
echo "margin_open_ccii_deg = $&margin_open_ccii_deg"
echo "rx_lo_ohm = $&rx_lo_ohm"
echo "rx_mid_ohm = $&rx_mid_ohm"
echo "rx_hi_ohm = $&rx_hi_ohm"
echo "rout_z1_lo_mohm = $&rout_z1_lo_mohm"
echo "rout_z1_hi_mohm = $&rout_z1_hi_mohm"
echo "rout_z2_lo_mohm = $&rout_z2_lo_mohm"
echo "rout_z2_hi_mohm = $&rout_z2_hi_mohm"
echo "rout_z1_wlo_mohm = $&rout_z1_wlo_mohm"
echo "rout_z1_whi_mohm = $&rout_z1_whi_mohm"
echo "zx_ohm = $&zx_ohm"
echo "zx_deg = $&zx_deg"
echo "bw_yx_ghz = $&bw_yx_ghz"
echo "bw_xz_ghz = $&bw_xz_ghz"
echo "yx_phase_deg = $&yx_phase_deg"
echo "yx_phase_in_deg = $&yx_phase_in_deg"
echo "yx_phase_out_deg = $&yx_phase_out_deg"
echo "yx_phase_follower_deg = $&yx_phase_follower_deg"
echo "xz_phase_deg = $&xz_phase_deg"
echo "gain_xz = $&gain_xz"
.endc
.end
