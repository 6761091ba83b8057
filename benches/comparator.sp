Comparator offset and decision time

.param vd=0
.param vref={0.6177*vdd}

* INPUTS FROM THE LADDER LEVEL
vinn inn_src 0 {vref}
rinn inn_src inn 1k
vinp inp_src 0 {vref+vd}
rinp inp_src inp 1k

* STROBE, ENABLE AND BIAS
* The latch fires a few ns after the strobe edge, hence the wide strobe.
vstrobe strobe_src 0 pulse(0 {vddd} 1n 50p 50p 10n 30n)
rstrobe strobe_src strobe 100
ven en 0 {vddd}
iib ib 0 10u
vdda vdda 0 {vdd}
cq q 0 10f

xdut inp inn strobe en ib q vdda 0 comparator

* q starts low, so every trial is a rising decision
.ic v(xdut.qi)=0

.control
set num_threads=1
save v(q) v(strobe)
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

* decision time for 1 mV of overdrive
let over = (lo + hi)/2 + 0.001
alterparam vd = $&over
reset
tran 20p 11n
meas tran decision_s trig v(strobe) val=$&half rise=1 targ v(q) val=$&half rise=1
let offset_mv = 1000*(lo + hi)/2
print offset_mv
.endc
.end
