* loop: conveyor loop gain by Tian's method at the X pin of in_steer
* ---------------------------------------------------------------------------
* loop.sp   Conveyor loop phase and gain margins
* ---------------------------------------------------------------------------
* The loop is opened at the X pin of in_steer (build/bench/ampladd_core_loop.spice),
* which both return paths pass. One runs through the T-switch and XMS4 to
* SENSE, the other through the pin and the sensor's 1 Mohm into VCM, the other
* OTA input. Opened at SENSE, the VCM path would stay closed as positive
* feedback above unity at -20 and 0 uA, and the reading would start at -180 deg.
.include build/bench/ampladd_core_loop.spice
.include benches/parts.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK x x_b ampladd_core_loop

* Tian probe: V(x_b) = V(x) + vprobe, test current into x_b
vprobe x_b x dc 0 ac 0
iprobe 0 x_b dc 0 ac 0

* specified load
rload IOUT nload 1k
cload IOUT nload 2p
vload nload 0 dc 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage run
* The plot is dropped before each sweep, so that a sweep that fails leaves
* nothing to write and its table goes missing. The sweeps start at 1 mHz,
* well below the dominant pole, so that the phase is read from DC.
alter vprobe ac = 1
destroy all
ac dec 20 1m 10g
let va_re = real(v(x))
let va_im = imag(v(x))
let vb_re = real(v(x_b))
let vb_im = imag(v(x_b))
wrdata loop_v.txt va_re va_im vb_re vb_im
alter vprobe ac = 0

* current run
alter iprobe ac = 1
destroy all
ac dec 20 1m 10g
let ip_re = real(i(vprobe))
let ip_im = imag(i(vprobe))
wrdata loop_i.txt ip_re ip_im
.endc
.end
