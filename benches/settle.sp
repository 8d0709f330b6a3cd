* settle: output settling after weight changes and input steps
* ---------------------------------------------------------------------------
* settle.sp   Output settling of the core, code and input steps
* ---------------------------------------------------------------------------
* Run by scripts/start_bench.py. The +20 uA state at code +127 runs the
* transient, and each settled value is then an op of its own, started from
* a nodeset taken from the transient at the end of that value's hold.
.include $ROOT/spice/ampladd_core.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

* supply and reference
vdd   VDD 0 {vdd}
iref  VDD IREF dc 10u
rref  VDD IREF 10meg
cref  VDD IREF 0.5p

* sensor Norton, 1 Mohm returned to VCM, 100 ns edges: -20 uA at 80 us,
* +20 uA at 88 us
isens 0 IIN dc 20u pwl(0 20u 80u 20u 80.1u -20u 88u -20u 88.1u 20u)
rsens IIN VCM 1meg
csens IIN 0 2p

* ---------------------------------------------------------------------------
* Weight, one change every 8 us
* ---------------------------------------------------------------------------
* Magnitude 127, 63, 64 (carry up), 63 (carry down), 1, 127, 0, 127, and
* the sign to -127 at 64 us and back at 72 us. An op that falls back to
* the transient op ramps these sources along their pwl waves, not to the
* dc values that the references set, so its state is that of 0 us (code
* +127). The bench refuses a reference op that fell back.
vcode code 0 dc 127 pwl(0 127 8u 127 8.001u 63 16u 63 16.001u 64 24u 64 24.001u 63
+ 32u 63 32.001u 1 40u 1 40.001u 127 48u 127 48.001u 0 56u 0 56.001u 127)
vsgn  sgn_raw 0 dc 0 pwl(0 0 64u 0 64.001u {vdd} 72u {vdd} 72.001u 0)

* Pins decoded from the code. Each drive passes 100 ohm into 22 pF, which
* gives the pins' 5 ns edges, then 100 ohm to the pin.
bd6   d6_raw  0 v={vdd}*(floor(v(code)/64+1e-6)-2*floor(v(code)/128+1e-6))
bd5   d5_raw  0 v={vdd}*(floor(v(code)/32+1e-6)-2*floor(v(code)/64+1e-6))
bd4   d4_raw  0 v={vdd}*(floor(v(code)/16+1e-6)-2*floor(v(code)/32+1e-6))
bd3   d3_raw  0 v={vdd}*(floor(v(code)/8+1e-6)-2*floor(v(code)/16+1e-6))
bd2   d2_raw  0 v={vdd}*(floor(v(code)/4+1e-6)-2*floor(v(code)/8+1e-6))
bd1   d1_raw  0 v={vdd}*(floor(v(code)/2+1e-6)-2*floor(v(code)/4+1e-6))
bd0   d0_raw  0 v={vdd}*(floor(v(code)+1e-6)-2*floor(v(code)/2+1e-6))
rsg_e sgn_raw sgn_drive 100
rd6_e d6_raw  d6_drive  100
rd5_e d5_raw  d5_drive  100
rd4_e d4_raw  d4_drive  100
rd3_e d3_raw  d3_drive  100
rd2_e d2_raw  d2_drive  100
rd1_e d1_raw  d1_drive  100
rd0_e d0_raw  d0_drive  100
csg_e sgn_drive 0 22p
cd6_e d6_drive  0 22p
cd5_e d5_drive  0 22p
cd4_e d4_drive  0 22p
cd3_e d3_drive  0 22p
cd2_e d2_drive  0 22p
cd1_e d1_drive  0 22p
cd0_e d0_drive  0 22p
rsgn  sgn_drive SGN 100
rd6   d6_drive  D6  100
rd5   d5_drive  D5  100
rd4   d4_drive  D4  100
rd3   d3_drive  D3  100
rd2   d2_drive  D2  100
rd1   d1_drive  D1  100
rd0   d0_drive  D0  100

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

.option klu

.control
set num_threads=1
* @STATE@
if $state eq 0
  tran 10n 91u 0 50n
  write settle_tran.raw

  * each change read 2 us after its edge
  meas tran to_63      find i(vload) at=10.001u
  meas tran carry_up   find i(vload) at=18.001u
  meas tran carry_down find i(vload) at=26.001u
  meas tran to_one     find i(vload) at=34.001u
  meas tran one_full   find i(vload) at=42.001u
  meas tran to_zero    find i(vload) at=50.001u
  meas tran zero_full  find i(vload) at=58.001u
  meas tran sign_down  find i(vload) at=66.001u
  meas tran sign_up    find i(vload) at=74.001u
  meas tran input_down find i(vload) at=82.1u
  meas tran input_up   find i(vload) at=90.1u
  echo "step iout" > settle_steps.txt
  foreach step to_63 carry_up carry_down to_one one_full to_zero zero_full sign_down sign_up input_down input_up
    let value = $step
    echo "$step $&value" >> settle_steps.txt
  end
else
  * settled value at one final code, sign and input
  op
  let value = i(vload)
  echo "reference iout" > settle_ref_{$reference}.txt
  echo "$reference $&value" >> settle_ref_{$reference}.txt
end
.endc
.end
