* noise: output current noise, 10 Hz to 100 kHz, zero input, code +127
* ---------------------------------------------------------------------------
* noise.sp   Output noise estimated from .noise
* ---------------------------------------------------------------------------
.include spice/ampladd_core.spice
.include benches/parts.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

* load sets the transimpedance, flat far past 100 kHz
* load without noise of its own, so that only the IP is read
rload IOUT nload 1k noisy=0
vload nload 0 dc 0.8

.control
alter isens ac = 1
noise v(IOUT) isens dec 20 10 100k 1
setplot noise2
let inoise = onoise_total / 1k * 1e9
echo "inoise_na = $&inoise"
.endc
.end
