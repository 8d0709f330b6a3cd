# settle_magnitude, attempt 1

Change: the settle bench only. Each settled value (codes 127, 64, 63, 1 and
0 at +20 uA, code -127 at +20 uA, code 127 at -20 uA) is now an op of its
own, started from a nodeset taken from the transient at the end of that
value's hold, in place of a dc sweep of every code. Every reference op
converged by plain Newton iteration at tt and ss_cold, and with a trial
ladder unit of four times the gate area (W64/L4, replica included, in a
copy of the ss_cold netlist).

Figure: 1.25 LSB at ss_cold (tt 0.19 LSB), from the step 0 to 127 at 56 us.
The step 1 to 127 reads 1.06 LSB. With the trial W64/L4 unit the same step
reads 2.25 LSB at ss_cold. No block was changed.

Cause: when the magnitude goes from 0 or 1 to 127, the ladders move their
current from D_A to S_A at once, and S_A falls from 0.97 to 0.57 V. The
regulation amplifier XAMP_SA drives G_SA to 0.20 V, only 8 mV below its
settled 0.21 V at ss_cold and 1.62 V, so XMPS_SA has almost no current to
spare for recharging S_A. S_A climbs at about 0.26 V/us, and XMPA, which
copies G_SA, puts the charging current (about 0.3 uA, 4 LSB) on the output
until S_A is back at about 2.5 us. The capacitance charged is that of the
ladder switches on S_A (about 1.2 pF), which the longer unit raises.

Runs: `signoff sim signoff/ampladd.toml settle --corner ss_cold --samples 0
--out /tmp/runs/settle/final_ss_cold` and the same at tt
(`/tmp/runs/settle/final_tt`), schematic view, commit e8f845c. The trial
unit ran in `/tmp/runs/settle/resized` with `python3 -m scripts.start_bench
settle` on the edited netlist.
