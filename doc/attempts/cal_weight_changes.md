# Weight changes lost between the logic and the ladders

After calibration the user's weight reaches the ladders through the
combinational code mux in rtl/cal_fsm.sv, which runs in Icarus under
ngspice's d_cosim. Some weight changes did not arrive, at some corners and
in some runs only, and the runs repeated exactly. This record gives where
the change was lost, the fix and the runs behind both. Every figure is from
the schematic.

## 1. Where the change was lost

The failing case was rerun with a copy of the logic that prints its own
inputs and outputs, and with ngspice's event history of the bridge nodes
(cal bench of commit 5609be2, tt, sensor current held at -20 uA, the step
from code -127 to +64 at 78.001 us). The table below lists what each side
saw.

| Icarus (ns) | Weight in Icarus | Code out of Icarus  | ngspice event nodes                   |
|-------------|------------------|---------------------|---------------------------------------|
| 78004.883   | 11101111         | sgn 1, mag 1101111  | lb4 falls, ld4 falls at 78.005883 us  |
| 78005.224   | 11001111         | sgn 1, mag 1001111  | lb5 falls, ld5 never falls            |
| 78005.224   | 01000110         | sgn 0, mag 1000110  | lb7, lb0 fall, ld0, lsgn at 78.006225 |
| 78005.566   | 01000000         | sgn 0, mag 1000000  | ld5 still high at 84 us               |

The logic computed the right code and the input bridge passed every pin,
so the loss lies in d_cosim's handling of an output. Its source
(src/xspice/icm/digital/d_cosim/cfunc.mod) posts an output at once only
when Icarus produced it within the model's delay parameter (1 ns by
default) of the end of the accepted time step. Otherwise it cuts the step
short with a breakpoint in the past, keeps the output pending and posts it
in its next call. When ngspice backs that later step up, the posted event
is withdrawn and d_cosim's record of its outputs goes back with it, while
the Icarus shim has already marked the value as sent. The next change on
any other output copies the old record, so the lost bit keeps its old level
until it changes again. The weight pins cross the threshold a few tenths of
a nanosecond apart, so a code change arrives as several output changes in
steps of 1 to 20 ns, and the sensor current moved at the same time, which
made backed-up steps likely. A plain rerun gives other time steps, which is
why the loss followed the start-up file.

## 2. Fix

The d_cosim delay in spice/ampladd.spice is 50 ns, above the cal bench's
largest time step of 20 ns. Every output then leaves in the call of the
accepted step that produced it, and no step is cut short. The code mux
stays combinational. The fix costs 49 ns of latency on every logic output
(50 ns against 1 ns), about 2.5 % of the 2 us allowed for a full-scale code
change to settle. Registering the weight on the clock would have cost up to
1 us.

The RST_N edges of the cal bench now come from a bridge with 5 ns ramps. An
abrupt RST_N step in the first chained run asserted the reset between two
time points, and the run was voided by the Icarus shim's message "time
reversal (4.8115059e-05->4.811444661e-05)".

## 3. Runs

Each run below is the cal bench, schematic, with the logic and delay named.
The first two columns give the weight path and the d_cosim delay.

| Weight path    | Delay | Bench and corner           | Result                                         |
|----------------|-------|----------------------------|------------------------------------------------|
| combinational  | 1 ns  | old bench, tt, -20 uA held | code +64 at +20 uA reads 14.94 uA (code 96)    |
| registered     | 1 ns  | old bench, tt, -20 uA held | 10.11 uA, every output event matches Icarus    |
| registered     | 1 ns  | chained, tt                | voided by the time reversal at the first reset |
| registered     | 50 ns | chained, tt                | weight_misses 0, error_pct_fs 1.15 % FS        |
| registered     | 50 ns | chained, ss_cold           | weight_misses 0, error_pct_fs 0.68 % FS        |
| combinational  | 50 ns | chained, tt                | weight_misses 0, error_pct_fs 1.09 % FS        |
| combinational  | 50 ns | chained, ss_cold           | weight_misses 0, error_pct_fs 0.67 % FS        |
| combinational  | 50 ns | chained, ff_hot            | weight_misses 0, error_pct_fs 1.39 % FS        |

Before the fix the base runs read 127.6 % FS at ss_cold and 24.6 % FS at
ff_hot. The registered weight was set aside because the delay alone removes
the cause and costs no clock period. The combinational tt run was made by
hand in the signoff run folder of the registered one, with the logic
swapped and signoff's start-up file.

## 4. Checks that stand

The cal bench counts, after the base calibration, the weight windows whose
code at SGN and D6..D0 differs from the weight or whose output lies more
than 4 LSB from IIN x code / 128 (weight_misses, held to 0 at every corner).
A correct code missed its ideal output by 2.2 LSB at most at tt and by 2.8
LSB at ff_hot in these windows. A lost change of bit 3 or above moves the
output by 8 LSB or more, and the pins show a lost change of any bit.
The Icarus bench tests/rtl/tb_weight.sv moves the pins one at a time with
the clock stopped and checks the code and the trim select after each
change, and counts the cycles from the last release of reset in the tied
and restarted cases.
