* halves: conveyor half copies against the push-pull currents at -20, 0 and +20 uA
* ---------------------------------------------------------------------------
* halves.sp   Half copy error of the conveyor, code 127
* ---------------------------------------------------------------------------
.include benches/parts.spice

xbias   VDD 0 IREF VCM VS IB_LAD IB_CAS IB_TRIM IB_SUM IB_COMP IB_PARK BIAS_OK IB_CONV1
+ bias_gen
xsteer  VDD 0 IIN X SENSE VCM CAL IB_PARK in_steer
xconv   VDD 0 X SENSE VCM HN HP IB_CONV1 conveyor
xladder VDD 0 VCM IB_LAD IB_CAS HN HP SGN D6 D5 D4 D3 D2 D1 D0 L_A L_B
+ S_A S_B D_A D_B ladder_pair

* bias outputs that no block here takes
vib_trim IB_TRIM 0 dc 0.6
vib_sum  IB_SUM  0 dc 0.6
vib_comp IB_COMP 0 dc 0.6

* summing and dump nodes at V_S
esa S_A 0 VS 0 1
esb S_B 0 VS 0 1
eda D_A 0 VS 0 1
edb D_B 0 VS 0 1

.control
set offsets = ( )
set errors = ( )
set copies = ( )

* The input is stepped in a transient, 0, +20 and -20 uA for 50 us each,
* and read at the end of each step. In a .dc the -20 uA point at ff_hot
* lands on a false solution with the pin below ground, because each point
* falls back to gmin stepping.
foreach sign 0 1
  alterparam sign_bit = $sign
  reset
  save all @m.xconv.xmn.msky130_fd_pr__nfet_01v8[id]
  save @m.xconv.xmp0.msky130_fd_pr__pfet_01v8[id] @m.xconv.xmp1.msky130_fd_pr__pfet_01v8[id]
  save @m.xconv.xmp2.msky130_fd_pr__pfet_01v8[id]
  save @m.xconv.xmhn.msky130_fd_pr__nfet_01v8[id]
  save @m.xconv.xmho.msky130_fd_pr__nfet_01v8[id]
  alter @isens[pwl] = [ 0 0 50u 0 51u 20u 100u 20u 101u -20u 150u -20u ]
  tran 0.1u 150u

  * push-pull and half copy currents
  let push = @m.xconv.xmn.msky130_fd_pr__nfet_01v8[id]
  let pull = @m.xconv.xmp0.msky130_fd_pr__pfet_01v8[id]
  let pull = pull + @m.xconv.xmp1.msky130_fd_pr__pfet_01v8[id]
  let pull = pull + @m.xconv.xmp2.msky130_fd_pr__pfet_01v8[id]
  let half_n = @m.xconv.xmhn.msky130_fd_pr__nfet_01v8[id]
  let half_p = @m.xconv.xmho.msky130_fd_pr__nfet_01v8[id]
  let push_pull = push - pull
  let halves = half_n - half_p

  linearize push_pull halves push pull half_n half_p
  if length(time) = 1501
    let push_pull_zero = push_pull[495]
    let push_pull_high = push_pull[995]
    let push_pull_low = push_pull[1495]
    let halves_zero = halves[495]
    let halves_high = halves[995]
    let halves_low = halves[1495]

    * push-pull must carry the input, or the conveyor left its operating point
    let stray = abs(push_pull_zero)
    if abs(push_pull_high - 20u) > stray
      let stray = abs(push_pull_high - 20u)
    end
    if abs(push_pull_low + 20u) > stray
      let stray = abs(push_pull_low + 20u)
    end

    if stray > 0.1u
      echo "error: push-pull differs from the input by $&stray A at sign $sign"
    else
      * offset at zero input and its change at +20 and -20 uA
      let error_zero = halves_zero - push_pull_zero
      let offset = abs(halves_zero) * 1e6
      let high = abs(halves_high - push_pull_high - error_zero) / 20u * 100
      let low = abs(halves_low - push_pull_low - error_zero) / 20u * 100
      set offsets = ( $offsets $&offset )
      set errors = ( $errors $&low $&high )

      * each copy's own gain, signed, from zero input to its full side
      if $sign = 0
        let hn_gain = ((half_n[995] - half_n[495]) / (push[995] - push[495]) - 1) * 100
        let hp_gain = ((half_p[1495] - half_p[495]) / (pull[1495] - pull[495]) - 1) * 100
        set hn_copy = $&hn_gain
        set hp_copy = $&hp_gain
        set copies = ( hn hp )
      end
    end
  else
    echo "error: transient at sign $sign stopped early"
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let count = 0
foreach value $errors
  let count = count + 1
end
let copy_count = 0
foreach value $copies
  let copy_count = copy_count + 1
end
if count = 4 and copy_count = 2
  echo "hn_gain_pct = $hn_copy"
  echo "hp_gain_pct = $hp_copy"
  let worst = 0
  foreach value $offsets
    if $value > worst
      let worst = $value
    end
  end
  echo "halves_offset_ua = $&worst"
  let worst = 0
  foreach value $errors
    if $value > worst
      let worst = $value
    end
  end
  echo "halves_gain_pct = $&worst"
end
.endc
.end
