# conveyor_handover_margin, attempt 4

## 1 Change

The PMOS floor current was halved to about 1 uA (M25 W1/L4), which moves
the hand-over from about +1.1 uA to +2.2 to +2.5 uA. It was made for the
linearity of the idle ladder (doc/attempts/function_typical-1.md), and the
margin was read with it, alone and with two changes at the PMOS path's
poles: C2 at X at 5.0 pF (W50), the bleed R2 at L15, and both.

## 2 Figure

The least margin of the loop bench, schematic, with the row's inputs
0.1 uA apart from +1.8 to +3.1 uA, and the least gain margin, are listed
below.

| Change                 | ss_cold           | ff_hot           | Gain margin, ss_cold |
|------------------------|-------------------|------------------|----------------------|
| floor 1 uA             | 48.6 deg, +2.2    | 45.3 deg, +2.4   | 4.39 dB              |
| with C2 5.0 pF         | 45.6 deg, +2.2    | 42.8 deg, +2.4   | 6.42 dB              |
| with R2 L15            | 48.5 deg, +2.2    | 45.3 deg, +2.4   | 4.25 dB              |
| with both              | 45.5 deg, +2.2    | 42.8 deg, +2.4   | 6.25 dB              |

The floor and C2 are kept, because the gain margin is a row of its own and
the locked linearity rows gain from the lower floor. The hand-over dip
stays about 10 deg short at every setting tried in attempts 1 to 4.

## 3 Runs

`signoff sim signoff/ampladd.toml loop --corner C --samples 0`, in
/tmp/runs/w4/loopd_C (floor alone) and /tmp/runs/w5/loop_V_C, with V a
(C2), b (R2) and c (both).
