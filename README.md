# Ampladd

Ampladd is a self-calibrating four-quadrant current multiplier on SKY130.
A sensor current of up to +-20 uA enters a regulated current conveyor, is
divided by two M-2M ladders set by a signed 8-bit weight, and leaves as the
difference of the two ladder outputs through a summing mirror. At power-up a
current comparator and the calibration logic search a 4-bit trim DAC with a
half step, once for each sign, so that the zero-input output is nulled.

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
of `.ci/run` on a clean clone of commit 6fcfd39 (five corners, and the 8
mismatch seeds where a row asks for them; verdict SIGNOFF OPEN, 52 of 68
items passed, every failed row on the pending list, the lock compared and
passed, the planted fault caught). "tt" is the CI run's own tt run; the dc
bench runs only with seeds in CI, so its tt column comes from `signoff sim
signoff/ampladd.toml dc --corner tt --samples 0` on the same circuits.
Run folders are under build/signoff (not committed).

The rows of the specification are listed first.

| row                      | tt (nominal) | CI: worst over corners and seeds | limit     | bench   | status  |
|--------------------------|--------------|----------------------------------|-----------|---------|---------|
| function_typical         | 1.09 % FS    | tt only (by the row)             | <= 1.5    | cal     | met     |
| function_corners         | 1.11 % FS    | 1.57 % FS (ff_hot, 0.5 V)        | <= 2.0    | xfer    | met     |
| cal_cycles               | 33 cycles    | 33 at all five                   | <= 40     | cal     | met     |
| startup                  | 2.62 uA      | 2.44 to 2.78 uA                  | 1 to 4    | cal     | met     |
| supply_current           | 104.7 uA     | tt only (by the row)             | <= 200    | cal     | met     |
| inl                      | 0.72 LSB     | 1.58 LSB (ff_hot, seed 8)        | <= 1.0    | dc      | missed  |
| dnl                      | 0.99 LSB     | 1.95 LSB (ff_hot, seed 5)        | <= 0.8    | dc      | missed  |
| monotonic                | 0.0105 LSB   | -0.95 LSB (ff_hot, seed 5)       | >= 0.2    | dc      | missed  |
| offset_127               | 0.047 uA     | 0.054 uA (ss_cold, seed 4)       | <= 0.12   | dc      | met     |
| offset_all_codes         | 0.047 uA     | 0.082 uA (ff_cold, seed 4)       | <= 0.25   | dc      | met     |
| input_resistance         | 17.1 ohm     | 25.0 ohm (ff_hot)                | <= 200    | rin     | met     |
| output_resistance        | 3.34 Mohm    | 2.59 Mohm (ss_cold)              | >= 0.5    | rout    | met     |
| bandwidth                | 11.7 MHz     | 8.94 MHz (ff_hot)                | >= 0.5    | bw      | met     |
| conveyor_phase_margin    | 86.3 deg     | 80.8 deg (ff_hot, -20 uA)        | >= 55     | loop    | met     |
| regulation_phase_margin  | 62.9 deg     | 54.7 deg (ff_hot)                | >= 45     | regloop | met     |
| output_noise (stretch)   | 6.26 nA      | 6.96 nA (ff_cold)                | <= 5      | noise   | missed  |
| offset_before_trim (stretch) | 0.056 uA | 0.91 uA (seeds, printed)         | none      | dc      | printed |

The model, the logic bench, the reset test and the flow (model_inl_match,
thd, logic_*) are not built yet. The project's own rows read every other
figure that a bench prints.

| row                      | tt (nominal) | CI: worst                        | limit     | bench   | status  |
|--------------------------|--------------|----------------------------------|-----------|---------|---------|
| offset_127_after_search  | 0.047 uA     | 0.053 uA (ff_cold)               | <= 0.12   | cal     | met     |
| cal_settle               | 0.0011 LSB   | 0.0023 LSB (ff_cold)             | <= 0.5    | cal     | met     |
| cal_function_corners     | 1.09 % FS    | 1.39 % FS (ff_hot)               | <= 2.0    | cal     | met     |
| cal_supply_corners       | 104.7 uA     | 114.3 uA (ff_hot)                | <= 200    | cal     | met     |
| cal_weight_changes       | 0 windows    | 0 at all five                    | 0         | cal     | met     |
| cal_tied_* (cycles, settle, offset, function, startup) | 33, 0.0009 LSB, 0.047 uA, 1.11 % FS, 2.62 uA | 33, 0.0018 LSB, 0.053 uA, 1.40 % FS (ff_hot) | as the base rows | cal | met |
| cal_held_pos_* (+20 uA held) | 33, 0.046 LSB, 0.048 uA, 1.15 % FS | 33, 0.046 LSB, 0.053 uA (ff_cold), 1.52 % FS (ff_hot) | as the base rows | cal | met |
| cal_restart_* (reset mid-search) | 33, 0.0011 LSB, 0.047 uA, 0.55 % FS | 33, 0.0022 LSB, 0.053 uA, 1.10 % FS | as the base rows, at least 33 cycles | cal | met |
| cal_held_neg_* (-20 uA held) | 33, 0.0019 LSB, 0.047 uA, 0.53 % FS | 33, 0.0030 LSB, 0.053 uA, 1.10 % FS | as the base rows | cal | met |
| cal_low_supply_hold      | 0 (CAL_DONE low at 1.40 V) | 0 at all five    | 0         | cal     | met     |
| cal_low_supply_offset    | 0.047 uA     | 0.053 uA (ff_cold)               | <= 0.12   | cal     | met     |
| cal_seeds_hold           | 0 (4 seeds)  | 0 at tt and ss_cold, 8 seeds     | 0         | cal     | met     |
| cal_seeds_offset         | 0.026 to 0.060 uA (4 seeds) | 0.060 uA (tt, seed 4); ss_cold 0.005 to 0.054 | <= 0.12 | cal | met |
| supply_release           | 1.550 V      | 1.462 to 1.592 V                 | 1.40 to 1.62 | supply | met    |
| supply_drop_margin       | 0.255 V      | 0.190 V (ff_cold)                | >= 0.05   | supply  | met     |
| settle_code              | 0.69 LSB     | 0.69 LSB (tt)                    | <= 1.0    | settle  | met     |
| settle_input             | 0.65 LSB     | 0.65 LSB (tt)                    | <= 1.0    | settle  | met     |
| newton_fallbacks         | 2            | 2 at all five                    | 0         | newton  | missed  |
| newton_iterations        | 2569         | 3817 (ss_cold)                   | <= 200    | newton  | missed  |
| bandwidth_low_codes      | 0.85 MHz     | 0.71 MHz (ss_cold, code 1)       | >= 0.5    | bw      | met     |
| vcm_load                 | 0.093 mV     | 0.128 mV (ff_hot)                | <= 5      | rin     | met     |
| vcm_level                | 0.298 V      | 0.275 to 0.323 V                 | 0.25 to 0.33 | rin  | met     |
| pin_hold                 | 0.73 mV      | 0.97 mV (ff_hot)                 | <= 5      | rin     | met     |
| conveyor_handover_margin | 58.3 deg (+3.5 uA) | 52.1 deg (ff_hot, +3.5 uA)    | >= 55     | loop    | missed  |
| ladder_input_headroom    | 0.537 V      | 0.469 V (ff_cold)                | >= 0.45   | ladder  | met     |
| ladder_dnl               | 1.00 LSB     | 1.83 LSB (ff_hot)                | <= 0.8    | ladder  | missed  |
| ladder_inl               | 0.70 LSB     | 1.24 LSB (ff_hot)                | <= 1.0    | ladder  | missed  |
| ladder_d_offset          | 0.113 LSB    | 0.157 LSB (ff_hot)               | <= 0.05   | ladder  | missed  |
| halves_offset            | 0.055 uA     | 0.064 uA (ff_hot)                | <= 1.0    | halves  | met     |
| halves_gain              | 0.85 % FS    | 1.33 % FS (ff_hot)               | <= 0.5    | halves  | missed  |

The whole circuit powers up, calibrates five times in one transient (RST_N
tied, +20 uA held, a reset in mid-search, -20 uA held, and the base run),
and multiplies at every corner, and every one of 32 weight changes after
calibration reaches the ladders. The cal bench's intermediate measures (the
release and done times, the test-point and window currents) are the inputs
of the figures above and are read through them. Calibration is released by
a supply detector in bias_gen, between 1.46 and 1.59 V on a rising supply
and about 0.14 V lower on a falling one (supply bench). The 1 ms supply
ramp, a make target outside CI, is recorded in doc/cal_ramp_1ms.md.

The dc bench simulates every magnitude code of both signs at zero input
and at +10 uA; no code is built from others. Its sweeps, and those of the
xfer and rout benches (scripts/start_bench.py), start from a nodeset of a
converged op, since a cold op of the whole core still needs gmin stepping
(newton rows). The DNL comes from the ladder itself (ladder bench) and
grows with mismatch. A ladder with stacked legs and a 5 uA floor at each
input meets the ladder rows and the speed rows, and a reworked conveyor
meets halves_gain, but the ladder misses DNL with mismatch and makes the dc
bench fall back to gmin stepping, and the conveyor alone raises
function_typical to 1.55 % FS (cal bench at tt, schematic), so both stay
on their branches
(doc/design_review.rst, sections 6 and 7). The regulation loops were
reworked after the crossings of the specification's ranges (`make
crossings`, doc/crossings.md, run before that fix) showed them ringing with
fast devices and high passives. The planted fault
(tests/faults/conveyor_inputs_swapped.patch) failed input_resistance in
CI, as it should. Every row not met, or not built, stands in
`signoff/pending` with its reason.

## Commands

    make main     # the main job: the whole multiplier with its logic at typical (cal bench, tt)
    make test     # what CI runs: build from source, pytest, rounding cases, signoff run

`signoff` is a tool the project needs: it judges the benches' figures
against the locked limits in `signoff/ampladd.limits.toml`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the
rest of what is used and runs `make test` on a clean clone.

Run times were measured once on this machine (8 cores) in the CI run of
commit 6fcfd39: `.ci/run` took 2156 s wall, and its processes used 273.3
CPU-minutes of user time and 3.0 of system time (bash's `times`), over the
150 CPU-minutes that a 2-core CI machine allows (listed in
`signoff/pending`, ci_budget). The table below gives each bench's runs and
the sum of their run times, taken from the run folders by
`scripts/run_times.py`. With eight runs sharing eight cores these sums are
wall times of single-threaded runs, close to their CPU time.

| bench   | runs | minutes |
|---------|------|---------|
| dc      | 40   | 142.0   |
| cal     | 18   | 89.6    |
| xfer    | 10   | 16.6    |
| regloop | 5    | 8.1     |
| ladder  | 5    | 4.4     |
| loop    | 35   | 4.4     |
| rout    | 5    | 2.9     |
| bw      | 15   | 1.7     |
| rin     | 5    | 1.7     |
| settle  | 5    | 1.0     |
| halves  | 5    | 0.6     |
| supply  | 5    | 0.5     |
| noise   | 5    | 0.4     |
| newton  | 5    | 0.3     |
| total   | 163  | 274.3   |

A dc run takes about 3.6 minutes (511 swept points at about 22 Newton
iterations a code step, a few ops and two cold starts), a chained cal run
about 9 to 11 minutes and a run with the supply hold, with or without
mismatch, about 2 to 3 minutes.
