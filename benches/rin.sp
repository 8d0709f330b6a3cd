* rin: DC input resistance at zero input, code +127
* ---------------------------------------------------------------------------
* rin.sp   Input resistance of the held pin
* ---------------------------------------------------------------------------
.include spice/ampladd_core.spice
.include benches/parts.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

rload IOUT nload 1k
vload nload 0 dc 0.8

* sensor return test current into VCM
ivcm 0 VCM dc 0

.control
dc isens -1u 1u 0.5u
let slope = (v(IIN)[3] - v(IIN)[1]) / 1u
let rin = abs(slope)
echo "rin_ohm = $&rin"
let vcm = v(VCM)[2]
let pin_offset = abs(v(IIN)[2] - vcm) * 1e3
echo "vcm_v = $&vcm"
echo "pin_offset_mv = $&pin_offset"
set vcm_before = "$&vcm"
alter ivcm dc = 1u
op
let shift = abs(v(VCM) - $vcm_before) * 1e3
echo "vcm_shift_mv = $&shift"
.endc
.end
