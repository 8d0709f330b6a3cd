# conveyor_handover_margin, attempt 3

## 1 Change

With M21 at 5.8 times MN, four changes at the poles of the PMOS path were
each tried alone at tt: C2 at X from 3.9 to 6.0 pF (W55), C1 from 4 to
4.9 pF (W50), the bleed R2 at G from L30 to L15, and the replica M26 from
W3.6 to W1, so that the G0 replica sits at the new quiescent current of
M22 (0.24 uA).

## 2 Figure

The least margin of the loop bench at tt, schematic, is listed below.

| Change            | Least margin      |
|-------------------|-------------------|
| none              | 49.5 deg, +1.15   |
| C2 6.0 pF         | 44.8 deg, +1.15   |
| C1 4.9 pF         | 54.9 deg, +1.15   |
| R2 L15            | 49.5 deg, +1.15   |
| M26 W1            | 48.0 deg, +1.0    |

Only the larger Miller capacitor helps, and attempt 1 found that it costs
settle_input at ss_hot (1.75 LSB). The dip is the one named in the design
review (row 17): where the PMOS side turns off, its feed-forward path has
several times the NMOS path's gain while the poles at G and GP fall with its
current. The fix in view is a minimum-selecting class-AB control, which
keeps both sides at a set current near the hand-over, not a pole or
capacitor change. None of the four changes is kept.

## 3 Runs

`signoff sim signoff/ampladd.toml loop --corner tt --samples 0`, in
/tmp/runs/m2/loop_v1 (M26), /tmp/runs/m2/loop_v2 (C2), /tmp/runs/m2/loop_v4
(R2) and /tmp/runs/m3/loop_v2_tt (C1).
