Comparator offset and decision time, driven as the calibration path drives it

.param vd=0

* INN: THE REFERENCE TAP
* The bias cell itself gives vref, with its ladder's impedance and its 1.9 pF decoupling, as in the top cell.
viref iref_src 0 {vdd}
iiref iref_src iref 20u
ven en 0 {vddd}
xbias iref en ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx ibx vcm vrst inn vdda 0 bias
vibx ibx 0 {vdd}

* INP: THE HELD RAMP
* The replica's C1 (three trim arrays and their top-plate wiring, as the replica's C1 copy) at code 4, the lowest code on which
* any calibration run ends, so the smallest ramp capacitance. It is charged to inn + vd through a pair
* of the replica's ramp-side gates, which open 0.5 ns before the strobe, as the window's end opens them
* in the top cell; the second pair and the reset gate stay off and add their junctions.
einp inp_ref 0 inn 0 1
vinp inp_src inp_ref {vd}
xtrim1 inp 0 0 c2on 0 0 0 trim_array
xtrim2 inp 0 0 c2on 0 0 0 trim_array
xtrim3 inp 0 0 c2on 0 0 0 trim_array
cw_arrays inp 0 135f
vc2 c2on 0 {vddd}
vhold hold 0 pwl(0 {vddd} 0.45n {vddd} 0.5n 0)
vholdb holdb 0 pwl(0 0 0.45n 0 0.5n {vddd})
XMRN inp_src hold inp 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
XMRP inp_src holdb inp vdda sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
XMON inp_src 0 inp 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
XMOP inp_src vdda inp vdda sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
XMR inp 0 vcm 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36e-12 ad=1.36e-12 ps=9.36e-06 pd=9.36e-06

* STROBE, ENABLE AND BIAS
* The latch fires a few ns after the strobe edge, hence the wide strobe.
vstrobe strobe_src 0 pulse(0 {vddd} 1n 50p 50p 10n 30n)
rstrobe strobe_src strobe 100
iib ib 0 10u
vdda vdda 0 {vdd}
cq q 0 10f

xdut inp inn strobe en ib q vdda 0 comparator

* q starts low, so every trial is a rising decision
.ic v(xdut.qi)=0

.control
set num_threads=1
save v(q) v(strobe) v(inp) v(inn)
let lo = -0.016
let hi = 0.016
let n = 0
let half = 0.55
while n < 10
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
  tran 20p 11n
  let qend = v(q)[length(v(q)) - 1]
  if qend > half
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end

* the offset is inp - inn as held just before the strobe, at the threshold that the search found
setplot const
let edge = (lo + hi)/2
let over = edge + 0.001
alterparam vd = $&edge
reset
tran 20p 11n
let dv = v(inp) - v(inn)
meas tran held_v find dv at=0.99n
let offset_mv = 1000*held_v
print offset_mv

* decision time for 1 mV of overdrive
alterparam vd = $&over
reset
tran 20p 11n
meas tran decision_s trig v(strobe) val=$&half rise=1 targ v(q) val=$&half rise=1
.endc
.end
