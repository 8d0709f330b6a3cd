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
of `.ci/run` on a clean clone of commit c91e253 (five corners, and the 8
mismatch seeds where a row asks for them; verdict SIGNOFF OPEN, 32 of 49
items passed, every failed row on the pending list, the lock compared and
passed, the planted fault caught). "tt" is `signoff sim
signoff/ampladd.toml BENCH --corner tt --samples 0` on the same circuits,
except for conveyor_handover_margin, whose tt figure is the CI run's own tt
run.
Run folders are under build/signoff (not committed).

The rows of the specification are listed first.

| row                      | tt (nominal) | CI: worst over corners and seeds | limit     | bench   | status  |
|--------------------------|--------------|----------------------------------|-----------|---------|---------|
| function_typical         | 1.09 % FS    | tt only (by the row)             | <= 1.5    | cal     | met     |
| function_corners         | 1.11 % FS    | 1.57 % FS (ff_hot, 0.5 V)        | <= 2.0    | xfer    | met     |
| cal_cycles               | 33 cycles    | 33 at all five                   | <= 40     | cal     | met     |
| startup                  | 2.62 uA      | 2.44 to 2.78 uA                  | 1 to 4    | cal     | met     |
| supply_current           | 102 uA       | tt only (by the row)             | <= 200    | cal     | met     |
| inl                      | 0.71 LSB     | 1.83 LSB (ff_hot, seed 2)        | <= 1.0    | dc      | missed  |
| dnl                      | 0.99 LSB     | 2.35 LSB (ff_hot, seed 2)        | <= 0.8    | dc      | missed  |
| monotonic                | 0.0076 LSB   | -1.36 LSB (ff_hot, seed 2)       | >= 0.2    | dc      | missed  |
| offset_127               | 0.047 uA     | 0.056 uA (tt, seed 1)            | <= 0.12   | dc      | met     |
| offset_all_codes         | 0.047 uA     | 0.100 uA (ff_cold, seed 8)       | <= 0.25   | dc      | met on built codes, not trusted under mismatch |
| input_resistance         | 17.1 ohm     | 25.0 ohm (ff_hot)                | <= 200    | rin     | met     |
| output_resistance        | 3.40 Mohm    | 2.63 Mohm (ss_cold)              | >= 0.5    | rout    | met     |
| bandwidth                | 12.0 MHz     | 9.38 MHz (ss_hot)                | >= 0.5    | bw      | met     |
| conveyor_phase_margin    | 86.3 deg     | 80.8 deg (ff_hot, -20 uA)        | >= 55     | loop    | met     |
| regulation_phase_margin  | 77.3 deg     | 64.6 deg (ff_hot)                | >= 45     | regloop | met     |
| output_noise (stretch)   | 6.26 nA      | 6.96 nA (ff_cold)                | <= 5      | noise   | missed  |
| offset_before_trim (stretch) | 0.056 uA | 0.79 uA (seeds, printed)         | none      | dc      | printed |

The project's own rows follow. They cover the design review's findings and
every figure that a bench prints.

| row                      | tt (nominal) | CI: worst                        | limit     | bench   | status  |
|--------------------------|--------------|----------------------------------|-----------|---------|---------|
| offset_127_after_search  | 0.047 uA     | 0.053 uA (ff_cold)               | <= 0.12   | cal     | met     |
| cal_settle               | 0.0006 LSB   | 0.0038 LSB (ff_hot)              | <= 0.5    | cal     | met     |
| cal_function_corners     | 1.09 % FS    | 127.6 % FS (ss_cold)             | <= 2.0    | cal     | missed  |
| cal_supply_corners       | 102 uA       | 111 uA (ff_hot)                  | <= 200    | cal     | met     |
| cal_held_input_offset    | 0.047 uA     | tt only                          | <= 0.12   | cal     | met     |
| cal_held_input_settle    | 0.072 LSB    | tt only                          | <= 0.5    | cal     | met     |
| cal_held_input_function  | 24.7 % FS (-20 uA) | tt only                    | <= 1.5    | cal     | missed  |
| cal_held_input_cycles    | 33 cycles    | tt only                          | <= 40     | cal     | met     |
| cal_held_input_startup   | 2.62 uA      | tt only                          | 1 to 4    | cal     | met     |
| cal_held_input_supply    | 102 uA       | tt only                          | <= 200    | cal     | met     |
| cal_reset_tied           | 37 cycles    | tt only                          | <= 40     | cal     | met     |
| cal_reset_tied_function  | 1.09 % FS    | tt only                          | <= 1.5    | cal     | met     |
| cal_reset_tied_offset    | 0.047 uA     | tt only                          | <= 0.12   | cal     | met     |
| cal_reset_tied_settle    | 0.0006 LSB   | tt only                          | <= 0.5    | cal     | met     |
| cal_reset_tied_startup   | 2.62 uA      | tt only                          | 1 to 4    | cal     | met     |
| cal_reset_tied_supply    | 102 uA       | tt only                          | <= 200    | cal     | met     |
| bandwidth_low_codes      | 0.78 MHz     | 0.67 MHz (ss_cold, code 1)       | >= 0.5    | bw      | met     |
| vcm_load                 | 0.093 mV     | 0.128 mV (ff_hot)                | <= 5      | rin     | met     |
| vcm_level                | 0.298 V      | 0.275 to 0.323 V                 | 0.25 to 0.33 | rin  | met     |
| pin_hold                 | 0.73 mV      | 0.97 mV (ff_hot)                 | <= 5      | rin     | met     |
| dc_superposition         | 0.023 LSB    | 1.14 LSB (tt, seed 8)            | <= 0.1    | dc      | missed  |
| conveyor_handover_margin | 58.3 deg (+3.5 uA) | 52.1 deg (ff_hot, +3.5 uA)    | >= 55     | loop    | missed  |
| ladder_input_headroom    | 0.537 V      | 0.469 V (ff_cold)                | >= 0.45   | ladder  | met     |
| ladder_dnl               | 1.00 LSB     | 1.83 LSB (ff_hot)                | <= 0.8    | ladder  | missed  |
| ladder_inl               | 0.70 LSB     | 1.24 LSB (ff_hot)                | <= 1.0    | ladder  | missed  |
| ladder_d_offset          | 0.113 LSB    | 0.157 LSB (ff_hot)               | <= 0.05   | ladder  | missed  |
| halves_offset            | 0.055 uA     | 0.064 uA (ff_hot)                | <= 1.0    | halves  | met     |
| halves_gain              | 0.85 % FS    | 1.33 % FS (ff_hot)               | <= 0.5    | halves  | missed  |

The whole circuit calibrates and multiplies at every corner, but a weight
change after calibration does not always reach the ladders: at ss_cold the
step from -127 to +64 keeps the sign bit, so code +64 at +20 uA reads
-15.5 uA (cal_function_corners), and at tt with the input held at -20 uA
through calibration the same step keeps D5 (cal_held_input_function). The
loss is in the logic path and is not found yet. The cal bench's other
measures (release and done times, the ten test-point currents) are the
inputs of the figures above and are read through them.

The dc bench simulates the single-bit codes and the carry codes of each
sign and builds the other codes from the bit weights (see
scripts/dc_bench.py). Under mismatch the built codes differ from the
simulated ones by up to 1.14 LSB (dc_superposition), so a linearity or
offset figure from built codes is not trusted there. The ladder bench shows
that most of the DNL is in the ladder itself (1.00 LSB at tt with ideal half
sinks). The planted fault (tests/faults/conveyor_inputs_swapped.patch)
failed input_resistance in CI, as it should. Every row not met, or not
built, stands in `signoff/pending` with its reason.

## Commands

    make main     # the main job: the whole multiplier with its logic at typical (cal bench, tt)
    make test     # what CI runs: build from source, pytest, rounding cases, signoff run

`signoff` is a tool the project needs: it judges the benches' figures
against the locked limits in `signoff/ampladd.limits.toml`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the
rest of what is used and runs `make test` on a clean clone.

Run times were measured once on this machine (8 cores) in the CI run of
commit c91e253: `.ci/run` took 1657 s wall, of which the signoff run took
1601 s for the rows and 31 s for the planted fault, and its processes used
207 CPU-minutes of user time and 1.9 of system time (bash's `times`), over
the 150 CPU-minutes that a 2-core CI machine allows (listed in
`signoff/pending`, ci_budget). The table below gives each bench's runs and
the sum of their run times, taken from the run folders by
`scripts/run_times.py`. With eight runs sharing eight cores these sums are
wall times of single-threaded runs, close to their CPU time.

| bench   | runs | minutes |
|---------|------|---------|
| dc      | 40   | 116.4   |
| cal     | 8    | 27.0    |
| xfer    | 10   | 23.3    |
| rout    | 5    | 17.2    |
| regloop | 5    | 8.7     |
| loop    | 35   | 4.9     |
| ladder  | 5    | 4.8     |
| rin     | 5    | 2.2     |
| bw      | 15   | 1.9     |
| halves  | 5    | 0.7     |
| noise   | 5    | 0.4     |
| total   | 138  | 207.5   |

A cal run takes about 2.5 CPU-minutes: five tt runs side by side took
2 min 38 s wall and 12.6 CPU-minutes on 8 cores.
