Trim array capacitance over the code

.param code=0
.param fs=10meg

* BITS OF THE CODE
.param k4={floor(code/16)}
.param k3={floor(code/8) - 2*floor(code/16)}
.param k2={floor(code/4) - 2*floor(code/8)}
.param k1={floor(code/2) - 2*floor(code/4)}
.param k0={code - 2*floor(code/2)}

vdrive drive 0 dc {0.530*vdd} ac 1
rdrive drive top 10
vc0 c0 0 {k0*vddd}
vc1 c1 0 {k1*vddd}
vc2 c2 0 {k2*vddd}
vc3 c3 0 {k3*vddd}
vc4 c4 0 {k4*vddd}
xdut top c0 c1 c2 c3 c4 0 trim_array

.control
set num_threads=1
save i(vdrive)
let cap = vector(32)
let yre = vector(2)
let yim = vector(2)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac lin 1 10meg 10meg
  let cap[k] = -imag(i(vdrive))/(2*pi*10e6)
  let k = k + 1
end

* switch corner from the switched part at 200 MHz
alterparam code = 0
reset
ac lin 1 200meg 200meg
let yre[0] = -real(i(vdrive))
let yim[0] = -imag(i(vdrive))
alterparam code = 31
reset
ac lin 1 200meg 200meg
let yre[1] = -real(i(vdrive))
let yim[1] = -imag(i(vdrive))
let corner_ghz = 0.2*(yim[1] - yim[0])/(yre[1] - yre[0])

let lsb = (cap[31] - cap[0])/31
let mid = (cap[15] + cap[16])/2
let span_pct = 100*(cap[31] - cap[0])/((cap[31] + cap[0])/2)
let c0_pf = cap[0]*1e12
let c15_pf = cap[15]*1e12
let c16_pf = cap[16]*1e12
let c31_pf = cap[31]*1e12
let lsb_pct = 100*lsb/mid
let steps = (cap[1,31] - cap[0,30])/lsb - 1
let dnl_lsb = vecmax(abs(steps))
let step_min_lsb = vecmin(steps) + 1

print span_pct c0_pf c15_pf c16_pf c31_pf lsb_pct dnl_lsb step_min_lsb corner_ghz
.endc
.end
