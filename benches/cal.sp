* cal: power-up, five chained calibrations, test points and weight changes
* ---------------------------------------------------------------------------
* cal.sp   Whole Ampladd through five chained calibrations
* ---------------------------------------------------------------------------
.include spice/ampladd_core.spice
.include spice/ampladd.spice

* vdd_hold: the supply waits 40 us at this level before it rises, 0 for none
* vdd_ramp: supply ramp time without a hold; one longer than 10 us runs a
* single calibration, as a hold does
.param vdd_hold=0 vdd_ramp=10u
.param single={vdd_ramp > 10.5u || vdd_hold > 0 ? 1 : 0}
.param vdd_first={vdd_hold > 0 ? vdd_hold : vdd}
.param t_ramp={vdd_hold > 0 ? 10u : vdd_ramp}
.param t_hold_end={vdd_hold > 0 ? 50u : vdd_ramp + 40u}
.param t_final={vdd_hold > 0 ? 52u : vdd_ramp}
.param t_clock={vdd_hold > 0 ? 0 : vdd_ramp > 10.5u ? vdd_ramp / 2 : 0}
.csparam single={single}
.csparam t_stop={vdd_hold > 0 ? 95u : vdd_ramp > 10.5u ? vdd_ramp + 45u : 320u}

* ---------------------------------------------------------------------------
* Supply, reference and clock
* ---------------------------------------------------------------------------
vdd     VDD 0 pwl(0 0 {t_ramp} {vdd_first} {t_hold_end} {vdd_first} {t_hold_end + 2u} {vdd})
vrefsup VREF_SUPPLY 0 pwl(0 0 {t_ramp} {vdd_first} {t_hold_end} {vdd_first} {t_hold_end + 2u} {vdd})
iref    VREF_SUPPLY IREF dc 10u
rref    VREF_SUPPLY IREF 10meg
cref    VREF_SUPPLY IREF 0.5p

* 1 MHz swinging to the supply, 5 ns edges through 100 ohm. It runs from
* t = 0, or from half a long ramp, where VDD reaches the logic threshold, to
* save run time.
vclk   clk_unit 0 pulse(0 1 {t_clock} 5n 5n 495n 1u)
bclk   clk_drive 0 v=v(clk_unit) * v(VDD)
rclk   clk_drive CLK 100

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* Each CAL_DONE rise advances a Johnson counter (one bit changes a step, so
* the decoded count never passes a wrong value) and freezes a track-and-hold
* of the time, in us. The stimulus is a function of the count and of the
* time since the last CAL_DONE rise, so every window is timed from CAL_DONE.
*
* count  after             windows from CAL_DONE, then set-up
*   0    power-up          RST_N on VDD, released by BIAS_OK
*   1    tied reset        0-2.8-5.8-8.8 us, RST_N low 9.1-9.6 us, +20 uA
*   2    +20 uA held       same, RST_N low again at 20.1-20.6 us, 0 uA
*   3    reset mid-search  same, -20 uA
*   4    -20 uA held       same, 0 uA
*   5    base              10 test points of 3 us, 32 weight windows of 2 us
*
* Window edges fall 0.2 us before a rising clock edge, where the logic
* samples the weight pins. In a single calibration the count stops at 1, and
* two windows follow the later of CAL_DONE and 2.8 us after the supply has
* reached its final value.
.model seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_ff  d_dff
.model seq_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
aseq_in  [CAL_DONE] [sdone] seq_in
aj0 nj2 sdone null null j0 nj0 seq_ff
aj1 j0  sdone null null j1 nj1 seq_ff
aj2 j1  sdone null null j2 nj2 seq_ff
aseq_out [j0 j1 j2] [sj0 sj1 sj2] seq_out
bseg seg 0 v=(v(sj0) > 0.5 || v(sj2) < 0.5) ?
+ (v(sj0) > 0.5) + (v(sj1) > 0.5) + (v(sj2) > 0.5) : 6 - (v(sj1) > 0.5) - (v(sj2) > 0.5)

* time in us, and its value at each CAL_DONE rise
vnow now 0 pwl(0 0 1 1e6)
ch1 h1 0 1p
ch2 h2 0 1p
ch3 h3 0 1p
ch4 h4 0 1p
ch5 h5 0 1p
bh1 0 h1 i=v(seg) < 0.5 ? v(now) - v(h1) : 0
bh2 0 h2 i=v(seg) < 1.5 ? v(now) - v(h2) : 0
bh3 0 h3 i=v(seg) < 2.5 ? v(now) - v(h3) : 0
bh4 0 h4 i=v(seg) < 3.5 ? v(now) - v(h4) : 0
bh5 0 h5 i=v(seg) < 4.5 ? v(now) - v(h5) : 0
bsince since 0 v=v(now) - (v(seg) < 0.5 ? 0 : v(seg) < 1.5 ? v(h1) : v(seg) < 2.5 ? v(h2) :
+ v(seg) < 3.5 ? v(h3) : v(seg) < 4.5 ? v(h4) : v(h5))

* window index, -1 outside the windows
bwin win 0 v={single} > 0.5 ? (v(seg) < 0.5 ? -1 : wait(min(v(now) - ({t_final * 1e6 + 2.8}), v(since)))) :
+ v(seg) < 0.5 ? -1 : v(seg) < 4.5 ? check(v(since)) : base(v(since))
.func wait(t) {t < 0 ? -1 : t < 3 ? 0 : t < 6 ? 1 : -1}
.func check(t) {t < 2.8 ? 0 : t < 5.8 ? 1 : t < 8.8 ? 2 : -1}
.func base(t) {t < 2.8 ? 0 : t < 29.8 ? 1 + floor((t - 2.8) / 3) : t < 93.8 ? 10 + floor((t - 29.8) / 2) : -1}
bkey key 0 v=floor(1000 * {single} + 100 * v(seg) + v(win) + 1.5)

* RST_N low twice after count 2, once after counts 1, 3 and 4, with 5 ns
* edges that follow the supply
brst rst_level 0 v=({single} < 0.5 && v(seg) > 0.5 && v(seg) < 4.5 && v(since) >= 9.1 && v(since) < 9.6) ||
+ ({single} < 0.5 && v(seg) > 1.5 && v(seg) < 2.5 && v(since) >= 20.1 && v(since) < 20.6) ? 0 : 1
.model rst_out dac_bridge out_low=0 out_high=1 t_rise=5n t_fall=5n
arst_in  [rst_level] [drst] pin_in
arst_out [drst] [rst_unit] rst_out
brstd    rst_drive 0 v=v(rst_unit) * v(VDD)
rrst     rst_drive RST_N 100

* signed code and sensor current (uA) against the key: count x 100 + window + 1
bcode code 0 v=pwl(v(key),
+ 0,127, 100,127, 101,127, 102,-127, 103,-127, 200,127, 201,127, 202,127, 203,-127, 300,127,
+ 301,127, 302,-127, 303,127, 400,127, 401,127, 402,127, 403,-127, 500,64, 501,127, 502,-127,
+ 503,127, 504,127, 505,-127, 506,-127, 507,64, 508,-32, 509,1, 510,-64, 511,-127, 512,64,
+ 513,-32, 514,-33, 515,-35, 516,-39, 517,-47, 518,-63, 519,-127, 520,127, 521,126, 522,124,
+ 523,120, 524,112, 525,96, 526,64, 527,0, 528,32, 529,127, 530,0, 531,-127, 532,1,
+ 533,-1, 534,2, 535,3, 536,85, 537,-42, 538,85, 539,63, 540,64, 541,-63, 542,64,
+ 1000,127, 1100,127, 1101,127, 1102,-127)
biset iset 0 v=pwl(v(key),
+ 0,0, 100,20, 101,0, 102,0, 103,20, 200,0, 201,20, 202,0, 203,0, 300,-20,
+ 301,0, 302,0, 303,-20, 400,0, 401,-20, 402,0, 403,0, 500,10, 501,0, 502,0,
+ 503,10, 504,-20, 505,20, 506,-10, 507,20, 508,-10, 509,20, 510,10, 511,-10, 512,10,
+ 513,-10, 514,10, 515,-10, 516,10, 517,-10, 518,10, 519,-10, 520,10, 521,-10, 522,10,
+ 523,-10, 524,10, 525,-10, 526,10, 527,-10, 528,10, 529,-10, 530,10, 531,-10, 532,10,
+ 533,-10, 534,10, 535,-10, 536,10, 537,-10, 538,10, 539,-10, 540,10, 541,-10, 542,10,
+ 1000,0, 1100,0, 1101,0, 1102,0)

* ---------------------------------------------------------------------------
* Sensor and weight pins
* ---------------------------------------------------------------------------
* sensor Norton, 1 Mohm returned to VCM, steps smoothed with 30 ns
riset  iset iset_f 1k
ciset  iset_f 0 30p
bsens  0 IIN i=v(iset_f) * 1u
rsens  IIN VCM 1meg
csens  IIN 0 2p

* weight pins decoded from the code, 5 ns edges through 100 ohm
bw7 w7 0 v=v(code) < 0 ? 1 : 0
bw6 w6 0 v=floor(abs(v(code))/64+1e-6)-2*floor(abs(v(code))/128+1e-6)
bw5 w5 0 v=floor(abs(v(code))/32+1e-6)-2*floor(abs(v(code))/64+1e-6)
bw4 w4 0 v=floor(abs(v(code))/16+1e-6)-2*floor(abs(v(code))/32+1e-6)
bw3 w3 0 v=floor(abs(v(code))/8+1e-6)-2*floor(abs(v(code))/16+1e-6)
bw2 w2 0 v=floor(abs(v(code))/4+1e-6)-2*floor(abs(v(code))/8+1e-6)
bw1 w1 0 v=floor(abs(v(code))/2+1e-6)-2*floor(abs(v(code))/4+1e-6)
bw0 w0 0 v=floor(abs(v(code))+1e-6)-2*floor(abs(v(code))/2+1e-6)
.model pin_in  adc_bridge in_low=0.4 in_high=0.6
.model pin_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
apin_in  [w7 w6 w5 w4 w3 w2 w1 w0] [dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] pin_in
apin_out [dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] [bd7 bd6 bd5 bd4 bd3 bd2 bd1 bd0] pin_out
rb7 bd7 B7 100
rb6 bd6 B6 100
rb5 bd5 B5 100
rb4 bd4 B4 100
rb3 bd3 B3 100
rb2 bd2 B2 100
rb1 bd1 B1 100
rb0 bd0 B0 100

* ---------------------------------------------------------------------------
* The IP and its load
* ---------------------------------------------------------------------------
* 1 kohm parallel 2 pF returned to 0.8 V
xdut VDD 0 IIN VCM IREF B7 B6 B5 B4 B3 B2 B1 B0 CLK RST_N IOUT CAL_DONE ampladd
rload IOUT nload 1k
cload IOUT nload 2p
vload nload 0 dc 0.8
cdone CAL_DONE 0 50f

* signed code that the ladders receive, read from SGN and D6..D0
bpins pins 0 v=(v(xdut.SGN) > {vdd/2} ? -1 : 1) * (64 * (v(xdut.D6) > {vdd/2}) + 32 * (v(xdut.D5) > {vdd/2}) +
+ 16 * (v(xdut.D4) > {vdd/2}) + 8 * (v(xdut.D3) > {vdd/2}) + 4 * (v(xdut.D2) > {vdd/2}) +
+ 2 * (v(xdut.D1) > {vdd/2}) + (v(xdut.D0) > {vdd/2}))

.option klu

.control
set wr_singlescale
set wr_vecnames
save v(VDD) v(CLK) v(RST_N) v(CAL_DONE) v(xdut.BIAS_OK) i(vload) i(vdd) v(seg) v(win) v(code) v(iset) v(pins)
* push-pull devices of the conveyor, read as device currents so that no
* ammeter enters the IP
save @m.xdut.xcore.xconv.xmn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xconv.xmp0.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xconv.xmp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xconv.xmp2.msky130_fd_pr__pfet_01v8[id]
tran 10n $&t_stop 0 20n

let vdd_v = v(VDD)
let clk_v = v(CLK)
let rst_v = v(RST_N)
let ok_v = v(xdut.BIAS_OK)
let done_v = v(CAL_DONE)
let iout = i(vload)
let idd = i(vdd)
let count = v(seg)
let window = v(win)
let code = v(code)
let iin = v(iset) * 1u
let pins = v(pins)
let iq_n = @m.xdut.xcore.xconv.xmn.msky130_fd_pr__nfet_01v8[id]
let iq_p0 = @m.xdut.xcore.xconv.xmp0.msky130_fd_pr__pfet_01v8[id]
let iq_p1 = @m.xdut.xcore.xconv.xmp1.msky130_fd_pr__pfet_01v8[id]
let iq_p2 = @m.xdut.xcore.xconv.xmp2.msky130_fd_pr__pfet_01v8[id]
wrdata cal_wave.txt vdd_v clk_v rst_v ok_v done_v iout idd count window code iin pins iq_n iq_p0 iq_p1 iq_p2
echo "single" > cal_mode.txt
echo "$&single" >> cal_mode.txt
.endc
.end
