# Ampladd

Ampladd is a self-calibrating four-quadrant current multiplier on SKY130.
A sensor current of up to +-20 uA enters a regulated current conveyor, is
divided by two M-2M ladders set by a signed 8-bit weight, and leaves as the
difference of the two ladder outputs through a summing mirror. At power-up a
current comparator and the calibration logic search a 4-bit trim DAC with a
half step, once for each sign, so that the zero-input output is nulled.
IIN is positive into the pin and IOUT positive out of the pin into the
load, so IOUT = IIN x weight / 128 with B7 low for a positive weight; IREF
takes a 10 uA current into the pin.

```
            IIN                         B7..B0, CLK, RST_N
             |                                  |
  VCM --  in_steer -- conveyor --HN/HP-- ladder_pair (M-2M x2, sign_swap)
             |  park      |                |    |        ^
          bias_gen     (X, SENSE)        L_A  L_B -- trim_dac
          (VCM, VS, bias_ok)               |    |        ^
                                         sum_mirror (reg_amp) -- IOUT
                                              | CMPI         |
                                           cur_comp --CMPO-- cal_fsm
                                                          (CAL_DONE)
```

Leaf blocks are xschem schematics in `xschem/`, the levels above are SPICE
in `spice/`, the calibration logic is `rtl/cal_fsm.sv`, the benches are
ngspice decks in `benches/`, and their figures come from `scripts/measure.py`.

## Results

All figures are from schematic simulations (no block is drawn yet), one
ngspice thread a run. "CI" is the whole `signoff run signoff/ampladd.toml`
of `.ci/run` on a clean clone of commit 72e8861 (five corners, and the 8
mismatch seeds where a row asks for them; 63 of 92 items passed, the lock
compared and passed, the planted fault caught). Its verdict was SIGNOFF
FAIL for one reason only: nine rows of `signoff/pending`, listed before
the run because their circuits had changed, had nothing failing under them
(halves_gain, overload_foldback, function_corners, cal_function_corners,
cal_held_pos_function, cal_weight_changes, path_b_copy_gain_sigma,
conveyor_gain_margin and bandwidth_low_codes). Commit ddb50fa removes them
and changes nothing else that the run reads, so every failed row of the run
is on the pending list. The loop bench's input lists were joined after
the run of 72e8861 (the gain margin row had read the old inputs only);
their figures come from `signoff sim ... loop` at the five
corners (/tmp/runs/rv, schematic). The "tt" column comes from `signoff sim
signoff/ampladd.toml BENCH --corner tt --samples 0` on the same circuits
(run folders /tmp/runs/w6, not kept) where the row runs with seeds only in
CI, and otherwise from the CI run's own tt run (function_corners at tt
reads 1.33 % FS there).

The clean-clone CI runs of commits 2184b71 and dbebfd7, which have
today's circuits and benches, both ended SIGNOFF OPEN: 63 of 83 items
passed, every failure was on the pending list and the planted fault was
caught. The lock was compared and passed in the first; the second ran from
a clone in a temporary folder, where the lock is not found, so it reported
the lock not applicable. Their row figures were not copied into the tables
below.

The rows of the specification are listed first.

| row                      | tt (nominal) | CI: worst over corners and seeds | limit     | bench   | status  |
|--------------------------|--------------|----------------------------------|-----------|---------|---------|
| function_typical         | 1.29 % FS    | tt only (by the row)             | <= 1.5    | cal     | met     |
| function_corners         | 1.33 % FS    | 1.45 % FS (ss_hot, 0.5 V)        | <= 2.0    | xfer    | met     |
| cal_cycles               | 33 cycles    | 33 at all five                   | <= 40     | cal     | met     |
| startup                  | 2.95 uA      | 2.78 to 3.10 uA                  | 1 to 4    | cal     | met     |
| supply_current           | 121.8 uA     | tt only (by the row)             | <= 200    | cal     | met     |
| inl                      | 0.92 LSB     | 1.59 LSB (tt, seed 4)            | <= 1.0    | dc      | missed  |
| dnl                      | 0.95 LSB     | 2.13 LSB (ss_cold, seed 8)       | <= 0.8    | dc      | missed  |
| monotonic                | 0.26 LSB     | -0.75 LSB (ff_hot, seed 1)       | >= 0.2    | dc      | missed  |
| offset_127               | 0.025 uA     | 0.052 uA (tt, seed 3)            | <= 0.12   | dc      | met     |
| offset_all_codes         | 0.025 uA     | 0.066 uA (ff_cold, seed 7)       | <= 0.25   | dc      | met     |
| input_resistance         | 13.4 ohm     | 20.2 ohm (ff_hot)                | <= 200    | rin     | met     |
| output_resistance        | 20.7 Mohm    | 2.35 Mohm (ss_hot)               | >= 0.5    | rout    | met     |
| bandwidth                | 2.84 MHz     | 2.32 MHz (ff_hot)                | >= 0.5    | bw      | met     |
| conveyor_phase_margin    | 86.1 deg     | 83.3 deg (ff_hot, +20 uA)        | >= 55     | loop    | met     |
| regulation_phase_margin  | 55.8 deg     | 48.2 deg (ff_hot)                | >= 45     | regloop | met     |
| output_noise (stretch)   | 2.33 nA      | 2.52 nA (ff_cold)                | <= 5      | noise   | met     |
| offset_before_trim (stretch) | 0.025 uA | 0.41 uA (ff_cold, seed 3, printed) | none    | dc      | printed |

output_resistance is the inverse of the steepest slope of the output
current over the rout bench's DC sweep from 0.5 to 1.1 V in 50 mV steps
(codes +-127, inputs +-20 uA); near 0.5 V the small-signal output
resistance is lower than this. At code +127 and -20 uA, the worst case at
both corners, the same sweep in 5 mV steps gives 12.6 Mohm at tt and 1.80
Mohm at ss_hot, and a small-signal reading at 0.5 V gives 11.7 and 1.75
Mohm, where the 50 mV steps give 20.7 and 2.35 (schematic; `signoff sim
... rout` at tt and ss_hot and private copies of its deck, /tmp/runs/r18,
not kept).

The model, the logic bench, the reset test and the flow (model_inl_match,
thd, logic_*) are not built yet. The project's own rows read every other
figure that a bench prints; their worst figures in CI are listed below.

| row                      | CI: worst                        | limit     | bench   | status  |
|--------------------------|----------------------------------|-----------|---------|---------|
| offset_127_after_search  | 0.046 uA (ff_hot)                | <= 0.12   | cal     | met     |
| cal_settle               | 0.026 LSB (tt)                   | <= 0.5    | cal     | met     |
| cal_function_corners     | 1.30 % FS (ss_hot)               | <= 2.0    | cal     | met     |
| cal_supply_corners       | 132.3 uA (ff_hot)                | <= 200    | cal     | met     |
| cal_weight_changes       | 0 windows                        | 0         | cal     | met     |
| cal_tied_*, cal_held_pos_*, cal_restart_*, cal_held_neg_* | 33 cycles, 0.034 LSB, 0.046 uA, 0.59 % FS worst | as the base rows | cal | met |
| cal_low_supply_hold, cal_low_supply_offset | 0, 0.046 uA (ff_hot)  | 0, <= 0.12 | cal  | met     |
| cal_seeds_hold, cal_seeds_offset | 0, 0.054 uA (tt, seed 3) | 0, <= 0.12 | cal     | met     |
| supply_release           | 1.46 to 1.59 V                   | 1.40 to 1.62 | supply | met    |
| supply_drop_margin       | 0.163 V (ss_cold)                | >= 0.05   | supply  | met     |
| settle_magnitude         | 0.25 LSB (ss_hot)                | <= 1.0    | settle  | met     |
| settle_code              | 0.24 LSB (ss_hot)                | <= 1.0    | settle  | met     |
| settle_input             | 0.74 LSB (ss_hot)                | <= 1.0    | settle  | met     |
| newton_fallbacks         | 2 at every corner                | 0         | newton  | missed  |
| newton_iterations        | 3768 (ss_cold)                   | <= 200    | newton  | missed  |
| bandwidth_low_codes      | 0.79 MHz (ss_hot, code 1)        | >= 0.5    | bw      | met     |
| vcm_load                 | 0.123 mV (ff_hot)                | <= 5      | rin     | met     |
| vcm_level                | 0.275 to 0.323 V                 | 0.25 to 0.33 | rin  | met     |
| pin_hold                 | 0.84 mV (ff_hot)                 | <= 5      | rin     | met     |
| conveyor_handover_margin | 42.8 deg (ff_hot, +2.4 uA)       | >= 55     | loop    | missed  |
| conveyor_gain_margin     | 6.42 dB (ss_cold, +0.5 uA)       | >= 6      | loop    | met     |
| ladder_input_headroom    | 0.469 V (ff_cold)                | >= 0.45   | ladder  | met     |
| ladder_dnl               | 1.83 LSB (ff_hot)                | <= 0.8    | ladder  | missed  |
| ladder_inl               | 1.24 LSB (ff_hot)                | <= 1.0    | ladder  | missed  |
| ladder_d_offset          | 0.157 LSB (ff_hot)               | <= 0.05   | ladder  | missed  |
| halves_offset            | 0.029 uA (ff_hot)                | <= 1.0    | halves  | met     |
| halves_gain              | 0.34 % FS (ff_hot)               | <= 0.5    | halves  | met     |
| halves_gain_mismatch     | 8.28 % FS (ss_cold, seed 3)      | <= 0.5    | halves  | missed  |
| function_corners_mismatch | 8.29 % FS (ss_cold, seed 3)     | <= 2.0    | xfer    | missed  |
| hn_copy_gain_sigma       | 0.80 % (tt)                      | <= 0.25   | halves  | missed  |
| hp_copy_gain_sigma       | 3.93 % (ss_cold)                 | <= 0.3    | halves  | missed  |
| overload_recovery        | 0.0032 LSB (ff_cold)             | <= 1      | overload | met    |
| overload_foldback        | 0 LSB at every corner            | <= 0.1    | overload | met    |
| overload_pin_low, overload_pin_high | 0.086 V (ff_hot), 0.538 V (ss_hot) | >= -0.3, <= 1.62 | overload | met |
| path_a_copy_gain_sigma   | 0.244 % (tt)                     | <= 0.2    | paths   | missed  |
| path_a_gain_sigma        | 0.244 % (tt)                     | <= 0.4    | paths   | met     |
| path_b_copy_gain_sigma   | 0.103 % (tt)                     | <= 0.2    | paths   | met     |
| path_b_turn_gain_sigma   | 0.083 % (tt)                     | <= 0.2    | paths   | met     |
| path_b_gain_sigma        | 0.169 % (tt)                     | <= 0.4    | paths   | met     |

The whole circuit powers up, calibrates five times in one transient (RST_N
tied, +20 uA held, a reset in mid-search, -20 uA held, and the base run),
and multiplies at every corner, and every one of 32 weight changes after
calibration reaches the ladders. Calibration is released by a supply
detector in bias_gen, between 1.46 and 1.59 V on a rising supply at the
five sign-off corners, which have typical, slow and fast devices (supply
bench, schematic, CI run of 72e8861). With slow NMOS and fast PMOS devices
at -40 C the release lies above 1.62 V, so at the lowest supply the part
does not calibrate and IOUT stays at zero: a copy of the supply bench's
deck on the kit's sf models at -40 C, with typical resistors and
capacitors, releases at 1.646 V on its 30 mV/us rise to 1.80 V, and BIAS_OK
never rises on its rise to 1.62 V (schematic, /tmp/runs/r18, not kept;
pending, supply_release_sf_cold). The 1 ms supply ramp, a make target outside CI, is recorded in
doc/cal_ramp_1ms.md. An input ramped or stepped to +-40 uA clips without
fold-back and leaves nothing behind 5 us after its return (overload bench);
a pulse to -70 uA still latches (pending, overload_deep).

The dc bench simulates every magnitude code of both signs at zero input
and at +10 uA; no code is built from others. Its sweeps, and those of the
xfer and rout benches, start from a nodeset of a converged op, since a cold
op of the whole core still needs gmin stepping (newton rows); at ff_cold
most seeds fall back even from the nodeset (dc_ff_cold_convergence). The
DNL comes from the ladder's own division error, which depends on the
ladder's current, and grows with mismatch. Every larger ladder unit tried
divides worse in the kit model, so the unit stays W32/L2
(doc/attempts/dnl-1.md to -4.md). The reworked conveyor's copies spread
under mismatch (hn_copy_gain_sigma, hp_copy_gain_sigma), which is the
cause of the seeded transfer's miss. The crossings of the specification's
ranges (`make crossings`, doc/crossings.md) were not rerun on this design.
The planted fault (tests/faults/conveyor_inputs_swapped.patch) failed
input_resistance in CI, as it should. Every row not met, or not built,
stands in `signoff/pending` with its reason, and doc/design_review.rst,
sections 8 and 9, gives the findings of this design's reviews.

## Commands

    make main     # the main job: the whole multiplier with its logic at typical (cal bench, tt)
    make test     # what CI runs: build from source, pytest, rounding cases, signoff run

`signoff` is a tool the project needs: it judges the benches' figures
against the locked limits in `signoff/ampladd.limits.toml`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the
rest of what is used and runs `make test` on a clean clone.


Run times were measured on this machine (8 cores) in the CI run of commit
dbebfd7: `.ci/run` took 4756 s wall, and its processes used 617.1
CPU-minutes of user time and 6.5 of system time (bash's `times`), over the
150 CPU-minutes that a 2-core CI machine allows (listed in
`signoff/pending`, ci_budget). The same circuits and benches took 472.9
CPU-minutes in the run of 72e8861 and 531.9 in that of 2184b71; the cause
of that spread was not looked for. The table below gives each bench's runs
and the sum of their run times in the run of dbebfd7, taken from the run
folders by `scripts/run_times.py`. With eight runs sharing eight cores
these sums are wall times of single-threaded runs, close to their CPU time.

| bench    | runs | minutes |
|----------|------|---------|
| dc       | 40   | 330.3   |
| cal      | 18   | 131.3   |
| xfer     | 26   | 86.0    |
| loop     | 155  | 31.8    |
| regloop  | 5    | 13.6    |
| ladder   | 5    | 5.3     |
| rout     | 5    | 5.4     |
| rin      | 5    | 3.5     |
| settle   | 5    | 3.2     |
| halves   | 21   | 3.0     |
| bw       | 15   | 2.7     |
| paths    | 16   | 2.5     |
| overload | 5    | 1.3     |
| supply   | 5    | 0.8     |
| newton   | 5    | 0.5     |
| noise    | 5    | 0.5     |
| total    | 336  | 621.8   |

A dc run takes about 3.5 minutes at tt and up to 40 minutes at ff_cold,
where its sweeps fall back to gmin stepping; a chained cal run takes about
9 to 11 minutes and an xfer run with mismatch about 3.
