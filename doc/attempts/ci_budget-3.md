# ci_budget, attempt 3

Change: the cal bench's largest time step raised from 20 ns to 50 ns (a
copy of the bench outside the repository).

Figure: 11.8 CPU-minutes against 12.6 for the chained run and its supply
hold variant at tt, run side by side; every cal figure agreed within 0.2 nA
and 0.001 % FS. The step is limited by the clock edges and the comparator's
decisions, not by the cap, so the change was not kept.

Run: signoff sim signoff/ampladd.toml cal --corner tt --samples 0, as
build/signoff/cal20 (20 ns) and build/signoff/cal50 (50 ns), at the same
time on the same machine.
