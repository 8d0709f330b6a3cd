# overload_foldback, attempt 1

## Change

The class-AB split current into G went from five to nine units of 2 uA,
which raises the ceiling of the PMOS side from about 29.5 uA (tt) and
30.7 uA (ss_cold) to above 40 uA at every corner. C2 at X went from 2.2 to
3.9 pF to hold the gain margin at the raised quiescent. Before the change a
negative excursion beyond the ceiling pulled the IIN pin to -0.54 V at tt,
where the off switches of in_steer at the pin conducted and dragged VCM to
-0.44 V. CNB follows VCM, so the cascodes of the PMOS drive and of the HP
mirror turned off and the conveyor stayed at about 0 output with the pin
near -0.5 V after the input had returned to -20 uA.

## Figure

The recovery, pin_low and pin_high rows are met at tt, ss_cold, ss_hot,
ff_hot and ff_cold, and fold-back reads 0 LSB at tt, ss_hot, ff_hot and
ff_cold. At ss_cold fold-back stays at 6.39 LSB, unchanged by the
conveyor's change. It lies on the positive ramp near +34 uA, where the HN
copy still carries 41.5 uA but the regulated summing node S_A of
sum_mirror falls from 0.96 to 0.54 V. The output there clips at 33.98 uA
and falls back to 33.49 uA as the input grows to +40 uA. The cause is in
the summing path A, not in the conveyor.

## Run

`signoff sim signoff/ampladd.toml overload --corner tt,ss_cold,ff_hot,ss_hot,ff_cold
--samples 0 -j 2 --out /tmp/runs/conv/f_ovl`, schematic. The node voltages
were read from a copy of the bench that also saves the conveyor's and
sum_mirror's nodes (/tmp/runs/conv/dbg/ss2).
