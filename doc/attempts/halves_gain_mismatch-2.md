# halves_gain_mismatch, attempt 2

## Change

The PMOS units of MP0 to MP2, MHP0 to MHP2 and M30 were doubled to W20/L0.35
(M31 to W52), which halves the gate-area share of the HP sigma (about 2.4 %
expected). Every other device as in attempt 1.

## Figure

Not taken to the halves bench. The loop bench circuit with this conveyor
shows a second unity crossing near 8 MHz at ss_cold and +1 uA: gain margin
0.0 to 2.3 dB over seeds 1 to 4, and phase margins of -2.7 to 31.8 deg on
that crossing. Without mismatch the gain margin there is 5.1 dB. The gate
area on GP slows the GP pole of the feed-forward path, whose current gain is
about 10 at quiescent, so the PMOS-dominated local loop runs out of phase.

## Run

Loop bench circuit (Tian probe at in_steer's X pin) with the candidate
conveyor in a scratch deck outside the repository, ss_cold, +1 uA, seeds 1
to 4, schematic.
