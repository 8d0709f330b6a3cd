# dnl, attempt 1

Change: a ladder with stacked legs (three W32/L2 units on V_G under one
switch unit a leg, so that only the switch unit is saturated) and a 5 uA
floor current at each ladder input, later with a W48/L1 unit. It was kept
on a branch and not brought to main; its schematics were written by a
script, which the conventions forbid, and the branch is gone.

Figure: on the ladder bench it met ladder_dnl and ladder_inl at every
corner (0.24 to 0.50 LSB). On the whole core it read 0.32 LSB DNL at tt
without mismatch, but 1.12 LSB at ff_hot and 1.32 LSB at ss_hot with seed 2,
and it made the dc bench fall back to gmin stepping. The stacked legs alone
also cut the bandwidth at code 127 from 12 to 0.8 MHz through their gate
load at the quiescent half current.

Run: dc and ladder benches of the branch, as recorded in the pending list
of commit 6fcfd39.
