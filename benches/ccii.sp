CCII bench: loop gain at the heaviest load, X and z impedances, bandwidths, idle current

.param vcm = {0.53*vdd}
.param rload = 1.2k
.param rsweep = 1.86k
.param ipeak = 70u

* SUPPLIES AND REFERENCES
Vdd vdda 0 {vdd}
Vddq vddq 0 {vdd}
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
Vret0 ret0 0 {vcm}
Vretp retp 0 {vcm + ipeak*rload}
Vretn retn 0 {vcm - ipeak*rload}
XL0 cm vdda ret0 loopcell
XLP cm vdda retp loopcell
XLN cm vdda retn loopcell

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
XLO cm vdda opencell rlight=1e9
XLM cm vdda opencell rlight=20k

* RINGING AFTER A 10 MV STEP ON Y, X OPEN
XR yr xr xr zrn zrn ibr vdda 0 ccii
Ibr ibr 0 10u
Vyr yrin 0 pwl(0 {vcm} 60n {vcm} 60.05n {vcm+0.01})
Ryr yrin yr 1k
Clr xr 0 50f
Vzr zrn cm 0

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

* Y-TO-X BANDWIDTH AT THE HEAVIEST LOAD
XB yb xb xb zbn zbn ibb vdda 0 ccii
Ibb ibb 0 10u
Vyb ybin 0 {vcm} ac 1
Ryb ybin yb 1k
Rlb xb cm {rload}
Clb xb 0 50f
Vzb zbn cm 0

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

* IDLE CELL ON ITS OWN SUPPLY
XQ yq xq xq zq zq ibq vddq 0 ccii
Ibq ibq 0 10u
Vyq yq 0 {vcm}
Rlq xq cm {rload}
Clq xq 0 50f
Vzq zq cm 0

.control
set num_threads=1
save v(xdh.x) v(xdh.y) v(xdm.x) v(xdm.y) v(xdl.x) v(xdl.y) i(vddq) v(xr)
tran 0.1n 100n 0 10p
meas tran idd avg i(vddq) from=50n to=100n > /dev/null
meas tran xlo find v(xdl.x) at=100n > /dev/null
meas tran ylo find v(xdl.y) at=100n > /dev/null
meas tran xmid find v(xdm.x) at=100n > /dev/null
meas tran ymid find v(xdm.y) at=100n > /dev/null
meas tran xhi find v(xdh.x) at=100n > /dev/null
meas tran yhi find v(xdh.y) at=100n > /dev/null
meas tran ring pp v(xr) from=75n to=100n > /dev/null
let ring_uv = ring*1e6
echo "ring_uv = $&ring_uv"
let idd_ua = -idd*1e6
let err_lo_mv = (xlo - ylo)*1e3
let err_mid_mv = (xmid - ymid)*1e3
let err_hi_mv = (xhi - yhi)*1e3
echo "err_lo_mv = $&err_lo_mv"
echo "err_mid_mv = $&err_mid_mv"
echo "err_hi_mv = $&err_hi_mv"
echo "idd_ua = $&idd_ua"

save v(xl0.x) v(xl0.xs) v(xlp.x) v(xlp.xs) v(xln.x) v(xln.xs) v(xlo.x) v(xlo.xs) v(xlm.x) v(xlm.xs) v(xb) v(yb) v(xdl.x) v(xdm.x) v(xdh.x) i(v.xdl.vax) i(v.xdm.vax) i(v.xdh.vax) i(v.xdm.vaz) i(v.xzl.vz1) i(v.xzl.vz2) i(v.xzh.vz1) i(v.xzh.vz2) i(v.xzwl.vz1) i(v.xzwh.vz1)
ac dec 20 1k 100G

* loop gain and margin, worst of the three bias points
* A measure that fails keeps its old value, so each one is cleared first and a miss voids the run.
let pm_worst = 360
let ugf_worst = 0
unlet ugf ph_ugf
let loop = v(xl0.x)/v(xl0.xs)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1 > /dev/null
meas ac ph_ugf find loop_ph at=ugf > /dev/null
let pm = 180 + ph_ugf - loop_ph[0]
if pm < pm_worst
  let pm_worst = pm
  let ugf_worst = ugf
end
unlet ugf ph_ugf
let loop = v(xlp.x)/v(xlp.xs)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1 > /dev/null
meas ac ph_ugf find loop_ph at=ugf > /dev/null
let pm = 180 + ph_ugf - loop_ph[0]
if pm < pm_worst
  let pm_worst = pm
  let ugf_worst = ugf
end
unlet ugf ph_ugf
let loop = v(xln.x)/v(xln.xs)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1 > /dev/null
meas ac ph_ugf find loop_ph at=ugf > /dev/null
let pm = 180 + ph_ugf - loop_ph[0]
if pm < pm_worst
  let pm_worst = pm
  let ugf_worst = ugf
end
let phase_margin_deg = pm_worst
let ugf_ghz = ugf_worst/1e9

* margin with X open and with 20 kohm, worst of the two
let pm_light = 360
unlet ugf ph_ugf
let loop = v(xlo.x)/v(xlo.xs)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1 > /dev/null
meas ac ph_ugf find loop_ph at=ugf > /dev/null
let pm = 180 + ph_ugf - loop_ph[0]
if pm < pm_light
  let pm_light = pm
end
unlet ugf ph_ugf
let loop = v(xlm.x)/v(xlm.xs)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1 > /dev/null
meas ac ph_ugf find loop_ph at=ugf > /dev/null
let pm = 180 + ph_ugf - loop_ph[0]
if pm < pm_light
  let pm_light = pm
end
let margin_light_deg = pm_light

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

* Y to X
let gyx_db = db(v(xb)/v(yb))
let gyx_edge = gyx_db[0] - 3
meas ac bw_yx when gyx_db=gyx_edge fall=1 > /dev/null
let bw_yx_ghz = bw_yx/1e9
let gyx_ph = 180/pi*cph(v(xb)/v(yb))
meas ac yx_phase_deg find gyx_ph at=21.5e6 > /dev/null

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
echo "xz_phase_deg = $&xz_phase_deg"
echo "gain_xz = $&gain_xz"
.endc
.end
