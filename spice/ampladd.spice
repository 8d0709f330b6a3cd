* ---------------------------------------------------------------------------
* ampladd.spice   Ampladd top level, analog core and calibration logic
* ---------------------------------------------------------------------------
* The calibration logic runs in Icarus through d_cosim. The bridges stand for
* the logic cells' input thresholds and output drivers. The input bridge has
* one threshold at half the supply: with a band between two thresholds it
* passes an unknown level on each edge, and Icarus takes 0->X and X->1 as two
* rising clock edges (doc/failures.md).
*
* The logic's outputs leave 50 ns after the input that causes them, which
* must exceed the transient's largest time step (20 ns in the cal bench).
* d_cosim posts an output at once only when it falls within this delay of
* the end of the accepted step. Otherwise it cuts the step short and posts
* the output in a later call, and when ngspice backs that call's step up the
* output is lost for good and Icarus runs ahead of ngspice (doc/failures.md).

.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"] delay=50n
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

.subckt ampladd VDD VSS IIN VCM IREF B7 B6 B5 B4 B3 B2 B1 B0 CLK RST_N IOUT CAL_DONE

xcore VDD VSS IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK ampladd_core

* logic inputs
ain [CLK RST_N BIAS_OK CMPO B7 B6 B5 B4 B3 B2 B1 B0]
+ [lclk lrst lok lcmp lb7 lb6 lb5 lb4 lb3 lb2 lb1 lb0] logic_in

afsm [lclk lrst lok lcmp lb7 lb6 lb5 lb4 lb3 lb2 lb1 lb0]
+ [lcal lsgn ld6 ld5 ld4 ld3 ld2 ld1 ld0 lts lt3 lt2 lt1 lt0 lhs ldone] cal_logic

* logic outputs
aout [lcal lsgn ld6 ld5 ld4 ld3 ld2 ld1 ld0 lts lt3 lt2 lt1 lt0 lhs ldone]
+ [CAL SGN D6 D5 D4 D3 D2 D1 D0 TS T3 T2 T1 T0 HS CAL_DONE] logic_out

.ends ampladd
