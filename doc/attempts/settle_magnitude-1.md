# settle_magnitude, attempt 1

Change: the settle bench only. Each settled value (codes 127, 64, 63, 1 and
0 at +20 uA, code -127 at +20 uA, code 127 at -20 uA) is now an op of its
own, started from a nodeset taken from the transient at the end of that
value's hold, in place of a dc sweep of every code. Every reference op
converged by plain Newton iteration at all five corners, and with a trial
ladder unit of four times the gate area (W64/L4, replica included, in a
copy of the ss_cold netlist).

Figure: 1.77 LSB at ss_hot and 1.25 LSB at ss_cold, from the steps 0 to 127
and 1 to 127 (tt 0.19, ff_hot 0.07, ff_cold 0.08 LSB). With the trial W64/L4
unit the step 0 to 127 reads 2.25 LSB at ss_cold. With the eight mismatch
seeds the row reads 1.15 to 3.84 LSB at ss_hot (worst the step 127 to 0),
0.60 to 2.45 LSB at ss_cold and 0.09 to 0.48 LSB at tt. No block was
changed.

Cause: when the magnitude goes from 0 or 1 to 127, the ladders move their
current from D_A to S_A at once, and S_A falls from 0.97 to 0.57 V. XAMP_SA
must then move G_SA by 0.40 V (ss_hot), because the 5 kohm degeneration
under XMPS_SA adds 0.1 V to the gate swing at 20 uA, and its output slews at
about 0.2 V/us. At ss_cold G_SA is already at 0.21 V at full scale, so
XMPS_SA has almost no current to spare for recharging S_A. In both cases
XMPA, which copies G_SA, carries the error to the output until S_A is back
at about 2.5 us. The summing mirror as it was before its sources were
degenerated (commit 631c162) reads 0.29 LSB at ss_hot and 0.12 LSB at
ss_cold on the same bench.

Runs: `signoff sim signoff/ampladd.toml settle --corner C --samples 0 --out
/tmp/runs/settle/final_C` for the five corners, schematic view, commit
e8f845c, and with `--samples 8 -j 2 --out /tmp/runs/settle/seeds_C` at tt,
ss_cold and ss_hot. The trial unit ran in `/tmp/runs/settle/resized` with `python3 -m
scripts.start_bench settle` on the edited netlist. The undegenerated summing
mirror ran in `/tmp/runs/settle/olds_ss_hot` and `olds_ss_cold`, with
xschem/sum_mirror.sch of 631c162 checked out for the run and then restored.
