# function_corners_mismatch, attempt 2

## Change

The row now runs at tt alone, with two seeds and the output at 1.1 V, and
the 8-seed transfer moved to make xfer_seeds (doc/xfer_seeds.md). The
conveyor is that of halves_gain_mismatch attempt 4: the PMOS floor mirror
M25 is a unit copy of M1, MNC is W80, and the compensation was retuned.

## Figure

The xfer bench gives error_pct_fs of 4.04 and 3.67 % FS at tt for seeds 1
and 2, against 2.0. Over 8 seeds at 1.1 V it gives 1.64 to 4.32 % FS at tt
and 1.50 to 5.52 % FS at ss_cold, with 14 of the 16 samples over. Without
mismatch the bench gives 1.48 and 1.56 % FS at tt and 1.29 and 1.38 % FS at
ss_cold (0.5 and 1.1 V). The miss follows the HP spread of
halves_gain_mismatch.

## Run

`make xfer_seeds` (signoff sim signoff/ampladd.toml xfer --corner
tt,ss_cold --samples 8 -j 2 --out build/signoff/xfer_seeds), schematic,
commit 3b6717a.
