* paths: gain of the summing copies and the turn-around mirror
* ---------------------------------------------------------------------------
* paths.sp   Summing path gains from test currents at S_A and S_B
* ---------------------------------------------------------------------------
.include $ROOT/spice/ampladd_core.spice
.include $ROOT/benches/parts.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

.param vout=0.8

* output held at 0.8 V, trim held at zero
vload IOUT 0 dc {vout}

* test sinks at the summing nodes; the regulated sources supply them, so
* each source current moves by the test current with the ladders unchanged
itest_a xcore.s_a 0 dc 0
itest_b xcore.s_b 0 dc 0

.option klu

* Tighten reltol below the run's 1e-4. At 1e-4 the operating point left up
* to 14 nA of KCL error at a copy's drain (0.07 % of the test step), which
* is large against gain figures held to 0.2 % sigma.
.option reltol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* @STATE@

* path A: S_A source, its copy to IOUT
save i(vload) @m.xcore.xsum.xmps_sa.msky130_fd_pr__pfet_01v8[id]
+ @m.xcore.xsum.xmpa.msky130_fd_pr__pfet_01v8[id]
dc itest_a 0 20u 10u
let source = @m.xcore.xsum.xmps_sa.msky130_fd_pr__pfet_01v8[id]
let copy = @m.xcore.xsum.xmpa.msky130_fd_pr__pfet_01v8[id]
let iout = i(vload)
wrdata paths_a.txt source copy iout
destroy all

* path B: S_B source, its copy, the turn-around output to IOUT
save i(vload) @m.xcore.xsum.xmps_sb.msky130_fd_pr__pfet_01v8[id]
+ @m.xcore.xsum.xmnm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xsum.xmnm2.msky130_fd_pr__nfet_01v8[id]
dc itest_b 0 20u 10u
let source = @m.xcore.xsum.xmps_sb.msky130_fd_pr__pfet_01v8[id]
let copy = @m.xcore.xsum.xmnm1.msky130_fd_pr__nfet_01v8[id]
let turned = @m.xcore.xsum.xmnm2.msky130_fd_pr__nfet_01v8[id]
let iout = i(vload)
wrdata paths_b.txt source copy turned iout
.endc
.end
