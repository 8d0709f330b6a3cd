# halves_gain_mismatch, attempt 1

## Change

HP is taken from the push-pull PMOS through two ratioed pairs instead of
three. MHP0 to MHP2 copy MP0 to MP2 on GP with the same output cascodes, and
an NMOS mirror (MHD, MHO, W64/L4) sinks the copy at HP. MHC holds the
mirror input drain at V(HP), and MNC holds the drain of MN at V(HN), so both
copies are drain-matched under the ladder load. MN and MHN carry 40 mV of
poly degeneration at 20 uA. The PMOS units stay at W10/L0.35 (attempts 2
and 3).

## Figure

The halves bench gives halves_gain_pct from 0.12 to 3.95 % FS at tt and
from 0.16 to 4.74 % FS at ss_cold over 8 seeds, against 0.5. Fourteen of
the sixteen samples are over. Without mismatch the same bench gives 0.15 to
0.30 % FS at the five corners.

The spread per half was read from scratch transients of the halves bench
circuit at tt with 16 seeds: HN/I(MN) has a sigma of 0.90 %, HP/I(MP) 3.47 %.
The HP figure is set by the PMOS pair MP/MHP (10.5 um2 of gate a side at
about 14 V^-1 of gm/Id), so the plan's 0.3 % a half is met on neither half.

## Run

`signoff sim signoff/ampladd.toml halves --corner tt,ss_cold --samples 8 -j 2
--out build/signoff/halves_mc`, schematic.
