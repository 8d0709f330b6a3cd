* overload: input ramps and steps to +-40 uA and back, code 127
* ---------------------------------------------------------------------------
* overload.sp   Recovery, fold-back and pin swing beyond the input range
* ---------------------------------------------------------------------------
.include spice/ampladd_core.spice

.option klu

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

* supply and reference
vdd   VDD 0 {vdd}
iref  VDD IREF dc 10u
rref  VDD IREF 10meg
cref  VDD IREF 0.5p

* sensor Norton, 1 Mohm returned to VCM
*   ramps:  +20 to +40 uA and back (20 to 100 us), -20 to -40 uA and back (130 to 210 us)
*   steps:  +20 to +40 uA and back (240 to 250 us), -20 to -40 uA and back (280 to 290 us)
*   edges of the sign changes and steps take 100 ns
isens 0 IIN pwl(0 20u 20u 20u 60u 40u 100u 20u
+ 110u 20u 110.1u -20u 130u -20u 170u -40u 210u -20u
+ 230u -20u 230.1u 20u 240u 20u 240.1u 40u 250u 40u 250.1u 20u
+ 260u 20u 260.1u -20u 280u -20u 280.1u -40u 290u -40u 290.1u -20u 300u -20u)
rsens IIN VCM 1meg
csens IIN 0 2p

* weight +127
vsgn  sgn_drive 0 dc 0
vmag  mag_drive 0 dc {vdd}
rsgn  sgn_drive SGN 100
rd6   mag_drive D6  100
rd5   mag_drive D5  100
rd4   mag_drive D4  100
rd3   mag_drive D3  100
rd2   mag_drive D2  100
rd1   mag_drive D1  100
rd0   mag_drive D0  100

* trim held at zero, calibration off, clock low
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
save i(vload) v(iin)
tran 100n 300u 0 100n

* Figures are read on a 100 ns grid, so that indices are times.
linearize i(vload) v(iin)
let lsb = 78.125n
let output = i(vload)
let pin = v(iin)
let grid = 100n

* ---------------------------------------------------------------------------
* Recovery
* ---------------------------------------------------------------------------
* Each return is read 5 us after its edge against the output at the same
* input, the mean of the last 2 us of a hold: +20 uA before the first
* excursion, and -20 uA after the positive ramp and before the negative one.
let positive_in = mean(output[180,200])
let negative_in = mean(output[1280,1300])
let recovery = vector(4)
let recovery[0] = abs(output[1050] - positive_in) / lsb
let recovery[1] = abs(output[2150] - negative_in) / lsb
let recovery[2] = abs(output[2551] - positive_in) / lsb
let recovery[3] = abs(output[2951] - negative_in) / lsb
let recovery_worst = vecmax(recovery)

* ---------------------------------------------------------------------------
* Pin swing
* ---------------------------------------------------------------------------
let pin_low = vecmin(pin[200,3000])
let pin_high = vecmax(pin[200,3000])

* ---------------------------------------------------------------------------
* Fold-back
* ---------------------------------------------------------------------------
* Fold-back is the largest fall of |IOUT| below its running peak while
* |IIN| grows from 20 to 40 uA, on the ramps from 20 and from 130 us.
let fold = 0
foreach first 200 1300
  let peak = abs(output[$first])
  let index = $first
  while index le $first + 400
    let value = abs(output[index])
    if value gt peak
      let peak = value
    end
    if peak - value gt fold
      let fold = peak - value
    end
    let index = index + 1
  end
end
let foldback = fold / lsb

if length(output) = 3001
  echo "overload_recovery_lsb = $&recovery_worst"
  echo "overload_foldback_lsb = $&foldback"
  echo "overload_pin_low_v = $&pin_low"
  echo "overload_pin_high_v = $&pin_high"
else
  echo "error: transient stopped early"
end
.endc
.end
