* supply: release and drop of BIAS_OK against the core's own supply limit
* ---------------------------------------------------------------------------
* supply.sp   Supply detector thresholds and the core's hold limit
* ---------------------------------------------------------------------------
.include spice/ampladd_core.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

* supply up to the corner's VDD in 60 us, held, then down to 1.0 V at
* 8 mV/us
vdd   VDD 0 pwl(0 0 60u {vdd} 70u {vdd} {70u + (vdd - 1.0) / 8e3} 1.0)
vref_supply VREF_SUPPLY 0 pwl(0 0 60u {vdd} 70u {vdd} {70u + (vdd - 1.0) / 8e3} 1.0)
iref  VREF_SUPPLY IREF dc 10u
rref  VREF_SUPPLY IREF 10meg
cref  VREF_SUPPLY IREF 0.5p

* sensor Norton at +10 uA, code +127, trim cleared, calibration off
isens 0 IIN dc 10u
rsens IIN VCM 1meg
csens IIN 0 2p
bhigh high_drive 0 v=v(VDD)
vlow  low_drive 0 dc 0
rsgn  low_drive  SGN 100
rd6   high_drive D6  100
rd5   high_drive D5  100
rd4   high_drive D4  100
rd3   high_drive D3  100
rd2   high_drive D2  100
rd1   high_drive D1  100
rd0   high_drive D0  100
rts   low_drive  TS  100
rt3   low_drive  T3  100
rt2   low_drive  T2  100
rt1   low_drive  T1  100
rt0   low_drive  T0  100
rhs   low_drive  HS  100
rcal  low_drive  CAL 100
rclk  low_drive  CLK 100

* specified load, 1 kohm parallel 2 pF returned to 0.8 V
rload IOUT nload 1k
cload IOUT nload 2p
vload nload 0 dc 0.8

.control
set wr_singlescale
set wr_vecnames
save v(VDD) v(BIAS_OK) i(vload)
tran 50n 192.5u 0 200n
let vdd_pin = v(VDD)
let ok = v(BIAS_OK)
let iout = i(vload)
wrdata supply.txt vdd_pin ok iout
.endc
.end
