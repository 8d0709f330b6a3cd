* ladder: ladder input headroom and linearity with the summing nodes held at V_S
* ---------------------------------------------------------------------------
* ladder.sp   Ladder pair fed by ideal half sinks
* ---------------------------------------------------------------------------
.include benches/parts.spice

xbias VDD 0 IREF VCM VS IB_LAD IB_CAS IB_TRIM IB_SUM IB_COMP IB_PARK BIAS_OK IB_CONV1
+ bias_gen
xladder VDD 0 VCM IB_LAD IB_CAS HN HP SGN D6 D5 D4 D3 D2 D1 D0 L_A L_B
+ S_A S_B D_A D_B ladder_pair

* bias outputs that no block here takes
vib_trim IB_TRIM 0 dc 0.6
vib_sum  IB_SUM  0 dc 0.6
vib_comp IB_COMP 0 dc 0.6
vib_park IB_PARK 0 dc 0.6
vib_conv IB_CONV1 0 dc 0.6

* summing nodes at V_S, S current read by the series meters
esa   sa_hold 0 VS 0 1
esb   sb_hold 0 VS 0 1
vmsa  sa_hold S_A dc 0
vmsb  sb_hold S_B dc 0

* dump nodes at V_S, offset by -20, 0 and +20 mV over codes 0-127, 128-255
* and 256-383 of the swept code, whose bit pins decode it modulo 128
bdoff doff VS v=0.02*(floor(v(code)/128+1e-6)-1)
eda   D_A 0 doff 0 1
edb   D_B 0 doff 0 1

* half sinks, both set by the voltage on node half (1 V per A)
vhalf half 0 dc 0
ghn   HN 0 half 0 1
ghp   HP 0 half 0 1

.control
set half_vl = ( )

* ---------------------------------------------------------------------------
* Input headroom at 24 uA, both sign positions
* ---------------------------------------------------------------------------
foreach sign 0 1
  alterparam sign_bit = $sign
  reset
  dc vhalf 0 30u 3u
  if length(v(L_A)) = 11
    let vl = v(L_A)[8]
    if v(L_B)[8] < vl
      let vl = v(L_B)[8]
    end
    set half_vl = ( $half_vl $&vl )
  else
    echo "error: headroom sweep at sign $sign stopped early"
  end
end

* ---------------------------------------------------------------------------
* Linearity at 10 uA a ladder, D at -20, 0 and +20 mV from S
* ---------------------------------------------------------------------------
alterparam sign_bit = 0
reset
alter vhalf dc = 10u
dc vcode 0 383 1

set lin_ok = 0
if length(i(vmsa)) = 384
  set lin_ok = 1
else
  echo "error: code sweep stopped early"
end

if $lin_ok = 1
  let code = v(code)[128,255] - 128
  let dnl = 0
  let inl = 0
  let shift = 0
  foreach meter vmsa vmsb
    let swept = i($meter)

    * D at S
    let out = swept[128,255]
    let lsb = (out[127] - out[0]) / 127
    let inl_at_s = (out - out[0] - lsb * code) / lsb
    let worst = vecmax(abs((out[1,127] - out[0,126]) / lsb - 1))
    if worst > dnl
      let dnl = worst
    end
    let worst = vecmax(abs(inl_at_s))
    if worst > inl
      let inl = worst
    end

    * D below and above S
    foreach first 0 256
      let last = $first + 127
      let out = swept[$first,$&last]
      let lsb = (out[127] - out[0]) / 127
      let worst = vecmax(abs((out - out[0] - lsb * code) / lsb - inl_at_s))
      if worst > shift
        let shift = worst
      end
    end
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let count = 0
foreach value $half_vl
  let count = count + 1
end
if count = 2
  let vl_min = 10
  foreach value $half_vl
    if $value < vl_min
      let vl_min = $value
    end
  end
  echo "vl_min_v = $&vl_min"
end
if $lin_ok = 1
  echo "dnl_lsb = $&dnl"
  echo "inl_lsb = $&inl"
  echo "inl_shift_lsb = $&shift"
end
.endc
.end
