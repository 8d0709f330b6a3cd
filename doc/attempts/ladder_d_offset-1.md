# ladder_d_offset, attempt 1

## 1 Change

The ladder legs were rebuilt as three units on V_G in series with one switch
unit to S or D, and the series elements as two units in series, all of one
unit (nfet_01v8, W = 48 um, L = 3 um, nf = 4). A switch now sits on three
linear units, which lowers its output conductance as seen from the ladder
node. The V_G replica gained a clamp (MCL), so that the ladder input sits
near 0.46 V at 24 uA at the hot corners instead of 0.54 to 0.62 V, which
leaves the low-current switches more room below V_S.

## 2 Result

The table below gives the row's figure from the schematic, ladder bench,
`signoff sim signoff/ampladd.toml ladder --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--samples 0`, against 0.106 to 0.157 LSB before the change.

| corner  | inl_shift_lsb | V(L) at 24 uA |
|---------|---------------|---------------|
| tt      | 0.025         | 0.497 V       |
| ss_hot  | 0.020         | 0.489 V       |
| ss_cold | 0.025         | 0.506 V       |
| ff_cold | 0.029         | 0.461 V       |
| ff_hot  | 0.053         | 0.459 V       |

The row is met at four corners and missed at ff_hot by 3 mLSB.

## 3 Cause of the remaining miss

V_S from bias_gen is 0.841 V at ff_hot and ff_cold (0.910 V at tt) against
the 1.0 V that the ladder is planned for. At 125 C the ladder's node voltages
spread by about 0.25 V between the input at 24 uA and the source of the
bit-0 switch at 10 uA, so with the input held at 0.45 V or more the bit-0
and bit-1 switches keep less than 4 U_T of drain voltage. A copy of the
committed ladder with ideal V_G, S and D (not the project bench) gives
0.053 LSB at ff_hot with S and D at 0.841 V, as the bench does, and 0.018
LSB with S and D at 1.0 V. A lower input at ff_hot would cost the 0.45 V
headroom row its margin (7 mV less gives about 0.044 LSB and leaves 3 mV).

With mismatch (ladder bench, ff_hot, `--samples 8`) the figure spreads
from 0.044 to 0.069 LSB.
