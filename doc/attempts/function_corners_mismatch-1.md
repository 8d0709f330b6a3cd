# function_corners_mismatch, attempt 1

## Change

The conveyor of halves_gain_mismatch attempt 1: HP through two ratioed
pairs (MP/MHP on GP, MHD/MHO at HP), both copies drain-matched to the
ladder through replicas of its steering cascode, PMOS units at W10/L0.35.

## Figure

The xfer bench gives error_pct_fs from 1.31 to 4.27 % FS at tt and from
1.36 to 5.42 % FS at ss_cold over 8 seeds and both output voltages, against
2.0. Sixteen of the thirty-two samples are over, the worst at ss_cold,
vout 1.1 V, seed 4. Without mismatch the bench gives 1.28 and 1.35 % FS at
tt and 1.11 and 1.18 % FS at ss_cold. The seeds that fail are those whose
HP copy is off by 2 to 5 % at -20 uA (halves bench, seeds 2, 4, 7 and 8),
so the miss follows from the HP sigma of halves_gain_mismatch.

## Run

`signoff sim signoff/ampladd.toml xfer --corner tt,ss_cold --samples 8 -j 2
--out build/signoff/xfer_mc`, schematic.
