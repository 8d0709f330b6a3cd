* rout: output sweep 0.5 to 1.1 V at codes +-127 and inputs +-20 uA
* ---------------------------------------------------------------------------
* rout.sp   Output resistance over the output range
* ---------------------------------------------------------------------------
.include $ROOT/spice/ampladd_core.spice
.include $ROOT/benches/parts.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

vload IOUT 0 dc 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* @STATE@
dc vload 0.5 1.1 0.05
let vout = v(IOUT)
let iout = i(vload)
wrdata rout_sign{$sign}_iin{$input}.txt vout iout
.endc
.end
