* settle: output settling after full-scale code changes and input steps
* ---------------------------------------------------------------------------
* settle.sp   Output settling of the core, code and input steps
* ---------------------------------------------------------------------------
.include spice/ampladd_core.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

* supply and reference
vdd   VDD 0 {vdd}
iref  VDD IREF dc 10u
rref  VDD IREF 10meg
cref  VDD IREF 0.5p

* sensor Norton, 1 Mohm returned to VCM, 100 ns edges: +20 uA, -20 uA at
* 40 us, +20 uA at 70 us
isens 0 IIN pwl(0 20u 40u 20u 40.1u -20u 70u -20u 70.1u 20u)
rsens IIN VCM 1meg
csens IIN 0 2p

* weight: -127, +127 at 10 us, -127 at 100 us
vsgn  sgn_drive 0 pwl(0 {vdd} 10u {vdd} 10.005u 0 100u 0 100.005u {vdd})
vmag  mag_drive 0 dc {vdd}
rsgn  sgn_drive SGN 100
rd6   mag_drive D6  100
rd5   mag_drive D5  100
rd4   mag_drive D4  100
rd3   mag_drive D3  100
rd2   mag_drive D2  100
rd1   mag_drive D1  100
rd0   mag_drive D0  100

* trim cleared, calibration off, clock low
vlow  low_drive 0 dc 0
rts   low_drive TS  100
rt3   low_drive T3  100
rt2   low_drive T2  100
rt1   low_drive T1  100
rt0   low_drive T0  100
rhs   low_drive HS  100
rcal  low_drive CAL 100
rclk  low_drive CLK 100

* specified load, 1 kohm parallel 2 pF returned to 0.8 V
rload IOUT nload 1k
cload IOUT nload 2p
vload nload 0 dc 0.8

.control
save i(vload)
tran 10n 130u 0 50n

* Each step is read 2 us after its edge against the mean of the last
* 1 us of its 30 us hold. The sign change leaves a tail of about 0.6 LSB
* that decays over some 10 us, so a shorter hold reads too little.
let lsb = 78.125n
meas tran code_up_at     find i(vload) at=12.005u
meas tran code_up_end    avg  i(vload) from=39u to=40u
meas tran input_down_at  find i(vload) at=42.1u
meas tran input_down_end avg  i(vload) from=69u to=70u
meas tran input_up_at    find i(vload) at=72.1u
meas tran input_up_end   avg  i(vload) from=99u to=100u
meas tran code_down_at   find i(vload) at=102.005u
meas tran code_down_end  avg  i(vload) from=129u to=130u
let code_up   = abs(code_up_at - code_up_end) / lsb
let code_down = abs(code_down_at - code_down_end) / lsb
let input_up   = abs(input_up_at - input_up_end) / lsb
let input_down = abs(input_down_at - input_down_end) / lsb
let settle_code  = (code_up ge code_down) * code_up + (code_up lt code_down) * code_down
let settle_input = (input_up ge input_down) * input_up + (input_up lt input_down) * input_down
echo "settle_code_lsb = $&settle_code"
echo "settle_input_lsb = $&settle_input"
.endc
.end
