# regulation_phase_margin, attempt 2

## 1 Change

Two changes to the regulation amplifier (xschem/reg_amp.sch) were tried to
speed the summing regulation after large code steps, and both cost phase
margin at code 1.

The first scaled the output stage by four (MP3 and MP4 W16/L1, MN3 and MN4
W4/L2), with the Miller capacitor at 44 um square and the nulling resistor
at a quarter (L11). The smaller resistor no longer cancels the right-half
plane zero of the summing source at code 1, where its transconductance is
lowest.

The second kept the output stage and added an adaptive tail with full-size
copies of the pair currents (MPU, MPC and MPD at W4/L1, as MP1 and MP2).
The copies double the gate load on P1 and add to P2 and N3, which lowers
the mirror poles of the first stage.

## 2 Figure

The smallest margin at ff_hot, from the S_B loop at code 1 and 20 uA, is
listed below for each change.

| Change                                | Phase margin | ugf      |
|---------------------------------------|--------------|----------|
| before the change                     | 47.2 deg     | 0.71 MHz |
| output stage by four, CC 44, RZ L11   | 9.5 deg      | 0.80 MHz |
| adaptive tail, full-size copies       | 44.0 deg     | 0.71 MHz |
| as above, with the node discharge     | 43.9 deg     | 0.71 MHz |

Quarter-size copies (W1/L1, dead-zone sink W0.42/L2.24) were also tried to
unload P1. They left the boost partly on at rest (the narrow sink does not
hold its ratio), and the settled full-scale output moved by 0.7 uA, so the
margin was not read. The change that was kept is the adaptive tail with
full-size copies and the Miller capacitor at 24 um square, which gives
49.2 deg at ff_hot.

## 3 Runs

`signoff sim signoff/ampladd.toml regloop --corner ff_hot --samples 0 --out
/tmp/runs/reg/DIR`, schematic view, with DIR a_regloop_ff_hot (output stage
by four), b_regloop_ff_hot (adaptive tail), c_regloop_ff_hot (with the
discharge) and base_regloop_ff_hot (before the change). The quarter-size
copies ran in d_settle_ss_hot.
