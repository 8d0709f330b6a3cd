# path_b_copy_gain_sigma, attempt 1

## Change

The summing sources and their copies went from W60/L1.5 to W100/L2.5,
2.8 times the area at the same W/L, as much as the regulation loops
allowed (regulation_phase_margin, attempt 1). The turn-around mirror was
W40/L4 and the resistors res_high_po_5p73, L87.

## Figure

Path B's copy missed at ss_cold. The gain sigma over 8 seeds is listed
below.

| Figure          | tt      | ss_cold |
|-----------------|---------|---------|
| path_a_copy_pct | 0.186 % | 0.187 % |
| path_a_pct      | 0.186 % | 0.187 % |
| path_b_copy_pct | 0.195 % | 0.212 % |
| path_b_turn_pct | 0.173 % | 0.160 % |
| path_b_pct      | 0.257 % | 0.253 % |

The regulation loops kept 54.1 deg at tt and 47.2 deg at ff_hot. The
degeneration resistors' own mismatch, about 0.1 % a resistor at 5.73 by
87 um, is left in each copy's gain at gm R / (1 + gm R), near two thirds
at 24 uA.

## Run

`signoff sim signoff/ampladd.toml paths --corner ss_cold --samples 8 -j 1
--out /tmp/runs/paths/a2_ssc8` (tt in a2_tt8) and `signoff sim
signoff/ampladd.toml regloop --corner ff_hot --samples 0 --out
/tmp/runs/paths/a2_regloop_ffh` (tt in a2_regloop_tt), schematic.

These runs solved at the run's reltol of 1e-4, which moved single seeds
by up to 0.07 % before the paths bench set 1e-6.
