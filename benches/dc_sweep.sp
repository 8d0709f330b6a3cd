* dc_sweep: every code of one sign at one input, trim searched or held
* ---------------------------------------------------------------------------
* dc_sweep.sp   Trim search and code sweep of the whole core
* ---------------------------------------------------------------------------
* Part of the dc bench (scripts/dc_bench.py), which writes the control
* section: at zero input the trim search at code 127, then the sweep of
* every code from 127 down with the kept trim; at +10 uA the sweep alone.
* Every op and sweep starts from the nodeset that dc_start.sp wrote for
* this sign and input. Started cold, each point of the whole core falls
* back to gmin stepping, and a sweep whose first point needed it falls back
* at most later points too (doc/failures.md).
.include $ROOT/spice/ampladd_core.spice

.param sign_bit=0 input=0

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

* supply and reference
vdd   VDD 0 {vdd}
iref  VDD IREF dc 10u
rref  VDD IREF 10meg
cref  VDD IREF 0.5p

* sensor Norton, 1 Mohm returned to VCM; weight code on node code
isens 0 IIN dc {input}
rsens IIN VCM 1meg
csens IIN 0 2p
vcode code 0 dc 127

* weight pins decoded from node code, through 100 ohm
bd6 d6_drive 0 v={vdd}*(floor(v(code)/64+1e-6)-2*floor(v(code)/128+1e-6))
bd5 d5_drive 0 v={vdd}*(floor(v(code)/32+1e-6)-2*floor(v(code)/64+1e-6))
bd4 d4_drive 0 v={vdd}*(floor(v(code)/16+1e-6)-2*floor(v(code)/32+1e-6))
bd3 d3_drive 0 v={vdd}*(floor(v(code)/8+1e-6)-2*floor(v(code)/16+1e-6))
bd2 d2_drive 0 v={vdd}*(floor(v(code)/4+1e-6)-2*floor(v(code)/8+1e-6))
bd1 d1_drive 0 v={vdd}*(floor(v(code)/2+1e-6)-2*floor(v(code)/4+1e-6))
bd0 d0_drive 0 v={vdd}*(floor(v(code)+1e-6)-2*floor(v(code)/2+1e-6))
rd6 d6_drive D6 100
rd5 d5_drive D5 100
rd4 d4_drive D4 100
rd3 d3_drive D3 100
rd2 d2_drive D2 100
rd1 d1_drive D1 100
rd0 d0_drive D0 100

* sign, trim and mode through 100 ohm
vsgn sgn_drive 0 dc {vdd*sign_bit}
vts  ts_drive  0 dc 0
vt3  t3_drive  0 dc 0
vt2  t2_drive  0 dc 0
vt1  t1_drive  0 dc 0
vt0  t0_drive  0 dc 0
vhs  hs_drive  0 dc 0
vlow low_drive 0 dc 0
rsgn sgn_drive SGN 100
rts  ts_drive  TS  100
rt3  t3_drive  T3  100
rt2  t2_drive  T2  100
rt1  t1_drive  T1  100
rt0  t0_drive  T0  100
rhs  hs_drive  HS  100
rcal low_drive CAL 100
rclk low_drive CLK 100

* specified load, current read in vload
rload IOUT nload 1k
cload IOUT 0 2p
vload nload 0 dc 0.8

.option klu
.include nodeset.spice

* @CONTROL@
.end
