# settle_input, attempt 1

Change: the settle bench only, as in settle_magnitude attempt 1. The
settled value at -20 uA is now an op started from the transient at the end
of the -20 uA hold, and converges by plain Newton iteration.

Figure: 1.53 LSB at ss_hot, from the step back to +20 uA at 88 us (tt 0.13,
ss_cold 0.69, ff_hot 0.05, ff_cold 0.03 LSB). With the eight mismatch seeds
it reads 1.21 to 2.23 LSB at ss_hot, 0.45 to 1.32 LSB at ss_cold and 0.08
to 0.23 LSB at tt. No block was changed.

Cause: the full-scale input step moves the ladders' current from S_B to S_A
(and back), and the regulation of the node that takes the current recovers
as slowly as after a magnitude step (settle_magnitude attempt 1). The
summing mirror as it was before its sources were degenerated (commit
631c162) reads 0.56 LSB at ss_hot.

Runs: `signoff sim signoff/ampladd.toml settle --corner ss_hot --samples 0
--out /tmp/runs/settle/final_ss_hot`, schematic view, commit e8f845c,
`/tmp/runs/settle/seeds_C` for the seeds (`--samples 8 -j 2`), and
`/tmp/runs/settle/olds_ss_hot` for the undegenerated summing mirror.
