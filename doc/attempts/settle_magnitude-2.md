# settle_magnitude, attempt 2

## 1 Change

The regulation amplifier (xschem/reg_amp.sch) was given more current for
large steps, in four steps. Only the last one, described in section 3, met
the row.

The first scaled the output stage by four, with the Miller capacitor at
44 um square and the nulling resistor at L11. The summing loop rang at
code 1 (9.5 deg at ff_hot), so the steps to code 1 and 0 settled worse.

The second added an adaptive tail. A copy of each pair current is compared
with 1.5 times the other, and the excess is fed back to the tail at 0.8,
so the tail current rises about fivefold while the pair is switched and the
boost is off near balance. The step 127 to 1 then overshot. S_A rose to
1.47 V, because the source delivers 20 uA into a node that the 1 uA
standing sink alone must bring back, and G_SA, driven by the boosted pair
for as long as S_A stayed high, rose to 1.33 V and cut the source off. The
output rang until after the 2 us read.

The third added a discharge of the regulated node (MCS, gated by the excess
diode of the pull-up boost) at three times the excess. With the Miller
capacitor at 22 um square it met the row but left 43.9 deg of phase margin
at ff_hot. With 24 um square for the margin, S_A stayed about 40 mV above
VS after the step 127 to 0. The discharge then took over the pair's error
while its current, which the copy carries to the output, kept flowing, so
G_SA crept up at 0.05 V/us.

The fourth used quarter-size current copies to unload the mirror nodes.
The narrow dead-zone sink (W0.42/L2.24) did not hold its ratio, the boost
and the discharge stayed on at rest, and the settled output moved by up to
0.7 uA.

## 2 Figure

The row's figure at ss_hot is listed below for each step.

| Step                                        | settle_magnitude | Worst step |
|---------------------------------------------|------------------|------------|
| before the change                           | 11.7 LSB         | 0 to 127   |
| output stage by four                        | 25.0 LSB         | 127 to 1   |
| adaptive tail                               | 13.1 LSB         | 127 to 0   |
| adaptive tail, discharge at 3x, CC 22 um    | 0.75 LSB         | 127 to 0   |
| quarter-size copies, discharge at 3x, CC 22 | 5.49 LSB         | 127 to 1   |
| adaptive tail, discharge at 3x, CC 24 um    | 1.52 LSB         | 127 to 0   |

## 3 Change kept

The adaptive tail with full-size copies, the discharge at one times the
excess and the Miller capacitor at 24 um square met the row at 0.21 LSB at
ss_hot. The figures at every corner that was run are in the commit that
holds the change.

## 4 Runs

`signoff sim signoff/ampladd.toml settle --corner ss_hot --samples 0 --out
/tmp/runs/reg/DIR`, schematic view, with DIR base_settle_ss_hot,
a_settle_ss_hot, b_settle_ss_hot, c_settle_ss_hot, d_settle_ss_hot,
f_settle_ss_hot and g_settle_ss_hot (kept) in the order of the table.
