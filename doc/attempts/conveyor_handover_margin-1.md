# conveyor_handover_margin, attempt 1

## Change

The floor current of the PMOS side comes from M25, a unit copy of M1
(W2/L4, 1.94 to 2.14 uA over the corners and four seeds), in place of a
minimum-width device at about 0.65 uA. With the floor holding the GP pole,
the Miller capacitor C1 went from 6 to 4 pF and C2 from 4 to 2.2 pF, so that
a full-scale input step settles inside 2 us at ss_hot, and the bleed R2 at G
went from L200 to L30, which raises the gain margin near zero input. The
hand-over moved from about +2.5 uA to +1.05 to +1.35 uA, and the row's
inputs moved with it.

## Figure

The loop bench gives 53.9 deg at ff_cold and +1.1 uA, against 55. Over the
row's other inputs the least margin is 56.4 deg (ff_cold at +1.15 uA and
ff_hot at +1.3 uA), 60.4 at ss_hot, 60.9 at tt and 63.3 at ss_cold. The dip
is narrow: at ff_cold the margin is 70.5 deg at +1.05 uA, 53.9 at +1.1 and
57.0 at +1.2. A bleed of L10 at G leaves it at 53.7 deg, so the G pole is
not the cause. With C1 at 5 pF the dip at ff_hot was 57.5 deg, but
settle_input read 1.75 LSB at ss_hot. The gain margin holds 8.7 dB or more
without mismatch at every corner and input.

## Run

`signoff sim signoff/ampladd.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--samples 0 -j 2 --out build/signoff/g_loop`, and the inputs +1.05, +1.1
and +1.2 uA at ff_cold (build/signoff/g_loop_fine_ffcold) and +1.2, +1.25
and +1.35 uA at ff_hot (build/signoff/g_loop_fine_ffhot), schematic,
commit 044c0c7.
