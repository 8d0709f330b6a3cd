* newton: cold operating point of the whole core, iterations and fallbacks
* ---------------------------------------------------------------------------
* newton.sp   Convergence of the whole core's op from a cold start
* ---------------------------------------------------------------------------
.include spice/ampladd_core.spice
.include benches/parts.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

rload IOUT nload 1k
vload nload 0 dc 0.8

* ngspice notes each fallback to gmin or source stepping in the log, which
* the post script reads with the iteration count
.control
op
rusage totiter
.endc
.end
