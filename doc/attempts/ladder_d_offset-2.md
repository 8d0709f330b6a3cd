# ladder_d_offset, attempt 2

## 1 Change

The V_G drive was rebuilt from nfet_01v8 and pfet_01v8 devices only. The
NMOS pair compares V_G with the replica node VGR, and its V_G side is folded
through a PMOS common-gate device into an NMOS diode, so that no PMOS diode
sits on the pair. The current that the fold delivers is mirrored twenty
times into the PMOS sources of V_G, which give 2.4 uA at rest and 40 to 50
uA after a full-scale code change. The 40 uA bleed became 2.5 uA, VOFF is
fed with 5 uA instead of 10 uA and carries no capacitor. The ladders, the
replica and its clamp are unchanged. V_G sits within 6 mV of VGR at every
corner (8 to 15 mV below it at tt and ss_cold before the change).

## 2 Result

The table below gives the row's figure from the schematic, ladder bench,
`signoff sim signoff/ampladd.toml ladder --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--samples 0`, against attempt 1.

| corner  | inl_shift_lsb | attempt 1 | V(L) at 24 uA |
|---------|---------------|-----------|---------------|
| tt      | 0.025         | 0.025     | 0.500 V       |
| ss_hot  | 0.020         | 0.020     | 0.494 V       |
| ss_cold | 0.025         | 0.025     | 0.514 V       |
| ff_cold | 0.029         | 0.029     | 0.464 V       |
| ff_hot  | 0.054         | 0.053     | 0.460 V       |

The row is met at four corners and missed at ff_hot by 4 mLSB.

## 3 Cause of the remaining miss

The cause found in attempt 1 stands. V_S from bias_gen sits at 0.841 V at
the fast corners, so the bit-0 and bit-1 switches keep less than 4 U_T of
drain voltage at 125 C with the ladder input at 0.46 V. The change of the
V_G drive moves V_G at ff_hot by about 1 mV, which accounts for the 1 mLSB
difference.

With mismatch (ladder bench, ff_hot, `--samples 8`) the figure spreads from
0.041 to 0.073 LSB, against 0.044 to 0.069 LSB in attempt 1.
