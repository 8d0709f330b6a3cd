# settle_code, attempt 1

Change: the settle bench only, as in settle_magnitude attempt 1. The
settled value at code -127 is now an op started from the transient at the
end of the -127 hold, and converges by plain Newton iteration.

Figure: met on the nominal devices at every corner (ss_hot 0.95 LSB, ss_cold
0.53, tt 0.07). With the eight mismatch seeds it reads 0.74 to 1.55 LSB at
ss_hot, 0.33 to 1.33 LSB at ss_cold and 0.04 to 0.19 LSB at tt. No block was
changed.

Cause: the sign change moves the ladders' current between S_A and S_B, and
the regulation of the node that takes the current recovers as slowly as
after a magnitude step (settle_magnitude attempt 1). The summing mirror as
it was before its sources were degenerated (commit 631c162) reads 0.18 LSB
at ss_hot and 0.07 LSB at ss_cold on the nominal devices.

Runs: `signoff sim signoff/ampladd.toml settle --corner C --samples 8 -j 2
--out /tmp/runs/settle/seeds_C` at tt, ss_cold and ss_hot, schematic view,
commits e8f845c (ss_hot) and 2d1ea61 (tt, ss_cold), which read the same.
