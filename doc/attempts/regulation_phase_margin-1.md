# regulation_phase_margin, attempt 1

## Change

The summing sources and their copies (XMPS_SA, XMPS_SB, XMPA, XMPB) went
from W60/L1.5 to W120/L3, four times the area at the same W/L, and the
turn-around mirror (XMNM1, XMNM2) from W20/L2 to W40/L4. The aim was the
0.2 % gain sigma of each summing copy and of the turn-around mirror, which
the 5 kohm degeneration alone left at 0.25 to 0.30 % over 8 seeds. The
resistors stayed at res_high_po_5p73, L87.

## Figure

Every path row was met. The gain sigma over 8 seeds is listed below.

| Figure          | tt      | ss_cold |
|-----------------|---------|---------|
| path_a_copy_pct | 0.159 % | 0.167 % |
| path_a_pct      | 0.164 % | 0.167 % |
| path_b_copy_pct | 0.176 % | 0.198 % |
| path_b_turn_pct | 0.173 % | 0.160 % |
| path_b_pct      | 0.243 % | 0.241 % |

The gate of XMPS_SA and XMPA (and of their S_B pair) is the regulation
amplifier's output node, and four times the gate area there cut the
summing loops' phase margin at code 1 from 68.9 to 46.6 deg at tt and to
40.2 deg at ff_hot, against 45 (ugf 0.66 MHz). The sizes were set aside.

## Run

`signoff sim signoff/ampladd.toml paths --corner tt --samples 8 -j 2 --out
/tmp/runs/paths/a1_tt8`, the same at ss_cold (a1_ssc8), and `signoff sim
signoff/ampladd.toml regloop --corner ff_hot --samples 0 --out
/tmp/runs/paths/a1_regloop_ffh` (tt in base_regloop_tt and
a1_regloop_tt), schematic.

These runs solved at the run's reltol of 1e-4, which moved single seeds
by up to 0.07 % before the paths bench set 1e-6.
