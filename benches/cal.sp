* cal: supply ramp, reset, calibration with the logic, test points
* ---------------------------------------------------------------------------
* cal.sp   Whole Ampladd from power-up through calibration
* ---------------------------------------------------------------------------
.include spice/ampladd_core.spice
.include spice/ampladd.spice

* cal_iin: sensor current held through calibration; rst_tied: RST_N on VDD
.param cal_iin=0 rst_tied=0

* supply ramp and reference
vdd     VDD 0 pwl(0 0 10u {vdd})
vrefsup VREF_SUPPLY 0 pwl(0 0 10u {vdd})
iref    VREF_SUPPLY IREF dc 10u
rref    VREF_SUPPLY IREF 10meg
cref    VREF_SUPPLY IREF 0.5p

* sensor Norton, 1 Mohm returned to VCM
isens 0 IIN pwl(0 {cal_iin}
+ 54.000u {cal_iin} 54.100u 0u 58.000u 0u 58.100u 0u 62.000u 0u
+ 62.100u 10u 66.000u 10u 66.100u -20u 70.000u -20u 70.100u 20u
+ 74.000u 20u 74.100u -10u 78.000u -10u 78.100u 20u 82.000u 20u
+ 82.100u -10u 86.000u -10u 86.100u 20u 90.000u 20u 90.100u 10u)
rsens IIN VCM 1meg
csens IIN 0 2p

* clock and reset, 5 ns edges through 100 ohm
vclk   clk_drive 0 pulse(0 {vdd} 11u 5n 5n 495n 1u)
rclk   clk_drive CLK 100
vrst   rst_pulse 0 pwl(0 0 13.5u 0 13.505u {vdd})
brst   rst_drive 0 v={rst_tied} > 0.5 ? v(VDD) : v(rst_pulse)
rrst   rst_drive RST_N 100

* weight pins decoded from the test code, 5 ns edges through 100 ohm
vcode code 0 pwl(0 127
+ 54.000u 127 54.001u 127 58.000u 127 58.001u -127 62.000u -127
+ 62.001u 127 66.000u 127 66.001u 127 70.000u 127 70.001u -127
+ 74.000u -127 74.001u -127 78.000u -127 78.001u 64 82.000u 64
+ 82.001u -32 86.000u -32 86.001u 1 90.000u 1 90.001u -64)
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

* the IP and its load, 1 kohm parallel 2 pF returned to 0.8 V
xdut VDD 0 IIN VCM IREF B7 B6 B5 B4 B3 B2 B1 B0 CLK RST_N IOUT CAL_DONE ampladd
rload IOUT nload 1k
cload IOUT nload 2p
vload nload 0 dc 0.8
cdone CAL_DONE 0 50f

.control
save v(VDD) v(CLK) v(RST_N) v(CAL_DONE) v(xdut.BIAS_OK) i(vload) i(vdd) v(IIN) v(VCM)
* push-pull devices of the conveyor, read as device currents so that no
* ammeter enters the IP
save @m.xdut.xcore.xconv.xmn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xconv.xmp0.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xconv.xmp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xconv.xmp2.msky130_fd_pr__pfet_01v8[id]
tran 10n 94u 0 20n

* reset release and done
meas tran vdd_end find v(VDD) at=50u
let half = vdd_end / 2
meas tran t_rst when v(RST_N)=half rise=1
meas tran t_ok when v(xdut.BIAS_OK)=half rise=1
meas tran t_done when v(CAL_DONE)=half rise=1
let t_release = max(t_rst, t_ok)
let first_edge = 11u + 2.5n
let cal_cycles = floor((t_done - first_edge) / 1u) - floor((t_release - first_edge) / 1u)
echo "cal_cycles = $&cal_cycles"

* output when the flag rises against its settled value
meas tran i_at_done find i(vload) at=t_done
meas tran i_settled avg i(vload) from=52.5u to=54.0u
let settle_lsb = abs(i_at_done - i_settled) / 78.125n
echo "settle_lsb = $&settle_lsb"

* supply current at zero input, code +127
meas tran i_supply avg i(vdd) from=56.5u to=58.0u
let idd_ua = abs(i_supply) * 1e6
echo "idd_ua = $&idd_ua"

* conveyor quiescent current per side, zero input, code +127
meas tran iq_n avg @m.xdut.xcore.xconv.xmn.msky130_fd_pr__nfet_01v8[id] from=56.5u to=58.0u
meas tran iq_p0 avg @m.xdut.xcore.xconv.xmp0.msky130_fd_pr__pfet_01v8[id] from=56.5u to=58.0u
meas tran iq_p1 avg @m.xdut.xcore.xconv.xmp1.msky130_fd_pr__pfet_01v8[id] from=56.5u to=58.0u
meas tran iq_p2 avg @m.xdut.xcore.xconv.xmp2.msky130_fd_pr__pfet_01v8[id] from=56.5u to=58.0u
let iq_p = abs(iq_p0) + abs(iq_p1) + abs(iq_p2)
let iq_n = abs(iq_n)
echo "iq_n iq_p" > cal_iq.txt
echo "$&iq_n $&iq_p" >> cal_iq.txt

* test points
echo "code iin iout" > cal_points.txt
meas tran point1 avg i(vload) from=56.5u to=58.0u
echo "127 0e-6 $&point1" >> cal_points.txt
meas tran point2 avg i(vload) from=60.5u to=62.0u
echo "-127 0e-6 $&point2" >> cal_points.txt
meas tran point3 avg i(vload) from=64.5u to=66.0u
echo "127 10e-6 $&point3" >> cal_points.txt
meas tran point4 avg i(vload) from=68.5u to=70.0u
echo "127 -20e-6 $&point4" >> cal_points.txt
meas tran point5 avg i(vload) from=72.5u to=74.0u
echo "-127 20e-6 $&point5" >> cal_points.txt
meas tran point6 avg i(vload) from=76.5u to=78.0u
echo "-127 -10e-6 $&point6" >> cal_points.txt
meas tran point7 avg i(vload) from=80.5u to=82.0u
echo "64 20e-6 $&point7" >> cal_points.txt
meas tran point8 avg i(vload) from=84.5u to=86.0u
echo "-32 -10e-6 $&point8" >> cal_points.txt
meas tran point9 avg i(vload) from=88.5u to=90.0u
echo "1 20e-6 $&point9" >> cal_points.txt
meas tran point10 avg i(vload) from=92.5u to=94.0u
echo "-64 10e-6 $&point10" >> cal_points.txt
let offset_127 = max(abs(point1), abs(point2)) * 1e6
echo "offset_127_ua = $&offset_127"
.endc
.end
