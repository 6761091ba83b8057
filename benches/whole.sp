Whole circuit: calibration by the controller, then a passband and a stopband tone

.include cells/biquad_lq.spice
.include cells/replica.spice
.include cells/invel.spice

.param vcm = {0.5319*vdd}
.param period = 25n
.param release = 150n
.param ipeak = 20u
.param tones = 800n

* SUPPLIES
* Both supplies ramp from zero, so the controller comes out of reset on a settled bias.
Vdda vdda 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vddd})
Vbench vbench 0 pwl(0 0 100n {vdd})
Vhold hold 0 pwl(0 0 100n {vcm})

* REFERENCE CURRENT
* The datasheet's 20 uA, with no resistor beside the source to add current at the pin.
Iref vbench iref 20u

* CLOCK AND RESET
Vclk clk_src 0 pulse(0 {vddd} {period/2} 50p 50p {period/2 - 50p} {period})
Rclk clk_src clk 50
Vrst rstn_src 0 pwl(0 0 {release} 0 {release + 50p} {vddd})
Rrst rstn_src rst_n 50

* CONTROLLER
* The model is compiled from rtl/cal_controller.sv into the run folder by the control section.
* benches/whole.py writes in its output delay, the routed controller's clock-to-output at the corner's
* process less the bridges' own 10 ps and half of the 50 ps output edge.
Ain [clk rst_n cmp] [clk_d rstn_d cmp_d] tocore
.model tocore adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
Actl [clk_d rstn_d cmp_d] [q4 q3 q2 q1 q0 done_d busy_d rstc_d decc_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["cal_controller"] delay=CONTROLLER_DELAY
Aout [q4 q3 q2 q1 q0 done_d busy_d rstc_d decc_d] [d4o d3o d2o d1o d0o done busyo rstco decco] fromcore
.model fromcore dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)
Rd4 d4o d4 100
Rd3 d3o d3 100
Rd2 d2o d2 100
Rd1 d1o d1 100
Rd0 d0o d0 100
Rbusy busyo busy 100
Rrstc rstco rst_cyc 100
Rdecc decco dec_cyc 100

* INPUT
* A Norton source of 20 kohm held near vcm. Both tones start together once the idle current is taken,
* at half the hd3 row's peak each, so that their sum peaks at its 40 uA.
I60 hold nin sin(0 {ipeak} 60meg {tones})
I5 hold nin sin(0 {ipeak} 5meg {tones})
Rin hold nin 20k
Vsensein nin iin 0

* OUTPUT LOAD
Rout hold nout 5k
Vsenseout nout iout 0

* FILTER
Xdut iin iout iref clk rst_cyc dec_cyc busy d0 d1 d2 d3 d4 cmp vdda vddd 0 invel

* Gear at the sign-off's reltol damps the switched ramp (invel/bench.py, TRANSIENT_OPTIONS).
.options method=trap

.control
set num_threads=1
shell iverilog -g2012 -o cal_controller $ROOT/rtl/cal_controller.sv
save v(vddd) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.ramp) v(xdut.vref) v(xdut.xcal.int_ph)
+ v(xdut.xcal.strobe) v(clk) v(rst_cyc) i(Vdda) i(Vddd) i(Vsensein) i(Vsenseout)
tran 0.2n 1.2u 0 1n
wrdata calibration.txt v(xdut.ramp) v(xdut.vref) v(done) v(d4) v(d3) v(d2) v(d1) v(d0)

* CALIBRATION TIME
meas tran supply find v(vddd) at=750n
let half = supply/2
meas tran t_done when v(done)=$&half rise=1
let cal_time = (t_done - 150e-9)/25e-9

* CONTROLLER DELAY
* From the clock edge that ends the first reset cycle to rst_cyc falling, both at mid-swing.
meas tran t_reset_end when v(rst_cyc)=$&half fall=1 td=150n
let t_before = t_reset_end - 5e-9
meas tran t_edge when v(clk)=$&half rise=1 td=$&t_before
let controller_delay = (t_reset_end - t_edge)*1e9

* TRIALS
* Each trial's ramp is read as its window opens and just before the strobe, which is what the comparator
* weighs. The strobe shares the comparator's input charge with the ramp, but keeps the sign of the
* difference, so the reading stops short of it.
let trial = vector(5)
let inverse = vector(5)
let start_sum = 0
let k = 0
while k lt 5
  let edge = k + 1
  meas tran t_open when v(xdut.xcal.int_ph)=$&half rise=$&edge td=150n
  meas tran t_strobe when v(xdut.xcal.strobe)=$&half rise=1 td=$&t_open
  let t_a = t_open - 0.1e-9
  let t_b = t_strobe - 0.2e-9
  meas tran ramp_a find v(xdut.ramp) at=$&t_a
  meas tran ramp_b find v(xdut.ramp) at=$&t_b
  meas tran b4 find v(d4) at=$&t_a
  meas tran b3 find v(d3) at=$&t_a
  meas tran b2 find v(d2) at=$&t_a
  meas tran b1 find v(d1) at=$&t_a
  meas tran b0 find v(d0) at=$&t_a
  let this = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let trial[k] = this
  let inverse[k] = 1/(ramp_b - ramp_a)
  let start_sum = start_sum + ramp_a
  echo "trial $&this: ramp from $&ramp_a V to $&ramp_b V"
  echo "strobe: whole trial $&this open $&t_open strobe $&t_strobe start $&ramp_a ramp $&ramp_b"
  let k = k + 1
end
meas tran reference find v(xdut.vref) at=$&t_b

* BALANCE FIT
* 1/(ramp swing) is linear in the code, so a straight line through the five trials gives the code
* at which the ramp would end exactly on the reference.
let n = 5
let sx = n*mean(trial)
let sy = n*mean(inverse)
let sxx = n*mean(trial*trial)
let sxy = n*mean(trial*inverse)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let offset = (sy - slope*sx)/n
let balance = (1/(reference - start_sum/n) - offset)/slope
meas tran f4 find v(d4) at=1.19u
meas tran f3 find v(d3) at=1.19u
meas tran f2 find v(d2) at=1.19u
meas tran f1 find v(d1) at=1.19u
meas tran f0 find v(d0) at=1.19u
let final = 16*(f4 gt half) + 8*(f3 gt half) + 4*(f2 gt half) + 2*(f1 gt half) + (f0 gt half)

* FIT ERROR
* The search keeps the largest code whose ramp ends above the reference, so the balance must lie in
* [final, final + 1). The window is widened by the fit's own error in codes: twice the largest residual of
* the line, and 1 mV of comparator offset on the swing per code at the balance.
let residual = inverse - (offset + slope*trial)
let fit_error = 2*vecmax(abs(residual))/abs(slope)
let swing = reference - start_sum/n
let comparator_error = 1e-3/(swing*swing*abs(slope))
let fit_error = fit_error + comparator_error
let rounding = balance - final

* SUPPLY CURRENT, IDLE AFTER CALIBRATION
meas tran i_analog avg i(Vdda) from=725n to=775n
meas tran i_digital avg i(Vddd) from=725n to=775n
let idd = -(i_analog + i_digital)*1e3

* CALIBRATION AND IDLE FIGURES
* They are printed before linearize, which opens a plot of its own.
if (rounding lt -fit_error) | (rounding ge 1 + fit_error)
  echo "calibration ended on code $&final, outside [balance - 1, balance] by more than the fit error $&fit_error"
  let cal_time = 999
end
echo "cal_cycles = $&cal_time"
echo "code = $&final"
echo "balance_code = $&balance"
echo "fit_error_codes = $&fit_error"
echo "idd_ma = $&idd"
echo "controller_delay_ns = $&controller_delay"

* TONES
* One window holds whole periods of both tones and starts 200 ns after them, once section B has settled.
* Every mixing product of the two tones is a multiple of 5 MHz, so none leaks into either tone's bin.
linearize vsensein#branch vsenseout#branch
let w5 = (time ge 1.0e-6)*(time lt 1.2e-6)
let w60 = w5
let c5 = cos(2*pi*5e6*time)
let s5 = sin(2*pi*5e6*time)
let c60 = cos(2*pi*60e6*time)
let s60 = sin(2*pi*60e6*time)
let iin_5 = mean(i(Vsensein)*c5*w5) - j(mean(i(Vsensein)*s5*w5))
let iout_5 = mean(i(Vsenseout)*c5*w5) - j(mean(i(Vsenseout)*s5*w5))
let iin_60 = mean(i(Vsensein)*c60*w60) - j(mean(i(Vsensein)*s60*w60))
let iout_60 = mean(i(Vsenseout)*c60*w60) - j(mean(i(Vsenseout)*s60*w60))
let gain_5 = iout_5/iin_5
let gain_60 = iout_60/iin_60
let rejection = 20*log10(mag(gain_5)/mag(gain_60))
let gain5_db = 20*log10(mag(gain_5))
let phase = 180/pi*ph(gain_5)

* IDEAL RESPONSE AT 5 MHZ
let u = j(5/19.782)
let ideal = 0.01*(u*u + 18.794)*(u*u + 3.6676)/((u*u + 1.1520*u + 0.5996)*(u*u + 0.3570*u + 1.1765))
let ideal_phase = 180/pi*ph(ideal)

* TONE FIGURES
echo "rejection_db = $&rejection"
echo "phase_deg = $&phase"
echo "phase_ideal_deg = $&ideal_phase"
echo "gain_5mhz_db = $&gain5_db"
.endc
.end
