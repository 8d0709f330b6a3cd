* dc_start: cold operating points of the whole core, code 127, both signs and inputs
* ---------------------------------------------------------------------------
* dc_start.sp   Starting solution of the dc bench's sweeps
* ---------------------------------------------------------------------------
* Part of the dc bench (scripts/dc_bench.py), which writes the control
* section: the op of each sign, at zero input with the trim cleared or at
* +10 uA with the kept trim, written out whole. Each becomes the nodeset of
* one dc_sweep.sp run, whose ops and sweep then converge from point to
* point. A nodeset taken at another trim makes the sweep fall back to gmin
* stepping at +10 uA.
.include $ROOT/spice/ampladd_core.spice
.include $ROOT/benches/parts.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

* specified load, current read in vload
rload IOUT nload 1k
cload IOUT 0 2p
vload nload 0 dc 0.8

.option klu

* @CONTROL@
.end
