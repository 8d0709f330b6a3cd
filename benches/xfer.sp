* xfer: DC transfer at test codes and inputs, zero-input output removed
* ---------------------------------------------------------------------------
* xfer.sp   Transfer error over codes, inputs and output voltage
* ---------------------------------------------------------------------------
.include $ROOT/spice/ampladd_core.spice
.include $ROOT/benches/parts.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

.param vout=0.8

* output held at the swept output voltage
vload IOUT 0 dc {vout}

.control
set num_threads=1
* @STATE@
echo "code iin iout izero" > xfer_sign{$sign}.txt
foreach magnitude 1 32 64 127
  alter vcode dc = $magnitude
  dc isens -20u 20u 10u
  let iout = i(vload)
  let izero = iout[2]
  let code = $magnitude * (1 - 2 * $sign)
  let index = 0
  while index lt length(iout)
    let current = -20u + 10u * index
    let value = iout[index]
    echo "$&code $&current $&value $&izero" >> xfer_sign{$sign}.txt
    let index = index + 1
  end
end
.endc
.end
