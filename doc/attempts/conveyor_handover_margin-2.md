# conveyor_handover_margin, attempt 2

## 1 Change

The nine split-current units that raise the PMOS ceiling above 40 uA also
raised the quiescent current to 5.09 uA a side at tt, over the startup
row's 4 uA. M21, which takes current from G in proportion to the NMOS side,
was scaled from 3.3 to 4.6, 5.2 and 5.8 times MN (W66 to W92, W104 and
W116, R21 with it), which moves the PMOS side's floor point down in input
and the quiescent current down. The row's inputs were set 0.1 uA apart from
+1.0 to +2.0 uA, because the dip is narrower than the old 0.5 uA spacing.

## 2 Figure

Quiescent current from an op of the whole core (code +127, zero input) and
least margin of the loop bench, schematic, are listed below.

| M21 to MN | Quiescent, five corners | Least margin           |
|-----------|-------------------------|------------------------|
| 3.3       | 4.84 to 5.29 uA         | 52.1 deg, ff_hot       |
| 4.6       | 3.58 to 3.96 uA         | 51.0 deg, ff_cold +1.9 |
| 5.2       | not read                | 51.5 deg, tt +1.5      |
| 5.8       | 2.89 to 3.23 uA         | 49.5 deg, tt +1.15     |

The dip follows the floor point and keeps about the same depth, so the
ratio sets where it lies, not how deep it is. The ratio 5.8 is kept, since
it centres the quiescent current in the startup row's band at every
corner.

## 3 Runs

`signoff sim signoff/ampladd.toml loop --corner C --samples 0`, with the
ratio 5.8 at all five corners (/tmp/runs/m2/loop_C), 4.6 at tt
(/tmp/runs/m2/loop_v3), ff_cold (/tmp/runs/m3/loop_v3_ff_cold) and ss_cold
(/tmp/runs/m3/loop_v4_ss_cold, 57.4 deg), 5.2 at tt (/tmp/runs/m3/loop_v1_tt).
The quiescent figures come from a private op deck on the cells of those
runs. The 3.3 figure is the pending list's, from the CI run of commit
c91e253.
