# halves_gain_mismatch, attempt 4

## Change

The copies are those of attempt 1. The PMOS floor mirror M25 became a unit
copy of M1 (about 2 uA), MNC was widened from W56 to W80 for room in the MN
stack, and the compensation was retuned (conveyor_handover_margin,
attempt 1). None of this touches the PMOS pair MP/MHP that sets the HP
spread.

## Figure

The halves bench gives halves_gain_pct from 0.82 to 4.51 % FS at tt and
from 0.87 to 5.32 % FS at ss_cold over 8 seeds, against 0.5. All sixteen
samples are over, the worst at ss_cold, seed 1. Without mismatch the bench
gives 0.14 to 0.29 % FS at the five corners.

## Run

`signoff sim signoff/ampladd.toml halves --corner tt,ss_cold --samples 8 -j 2
--out build/signoff/g_halves_seeds`, schematic, commit 044c0c7.
