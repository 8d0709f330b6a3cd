# ci_budget, attempt 1

Change: the xfer and rout benches became command benches
(scripts/start_bench.py) that take an op of each sign and input first and
start each of their sweeps from its nodeset, as the dc bench does. Before,
each of their sweeps started cold, needed gmin stepping at its first point
and then fell back to it at every later point.

Figure: rout at tt ran with no gmin stepping in its sweeps, 38.6 CPU-s
against about 143 s a run in the CI run of commit 57dd0e1; xfer at tt took
187 CPU-s for its two output voltages against 215 s for the old deck on the
same machine the same hour, because the 0 to +10 uA step of each code still
falls back where the class-AB stage hands over. The figures did not move
(function_corners 1.1104 and 0.94022 % FS at tt; output_resistance 3.34
against 3.40 Mohm). About 11 of the 252.6 CPU-minutes are saved.

Run: signoff sim signoff/ampladd.toml rout --corner tt --samples 0 --out
build/signoff/rout_ns, and the same for xfer (build/signoff/xfer_ns), with
build/signoff/xf_base as the old xfer deck.
