# halves_gain_mismatch, attempt 3

## Change

The PMOS units were tripled to W30/L0.35 (M31 W78), for about 2.0 % of HP
sigma.

## Figure

Not taken to the halves bench. Without mismatch the loop bench circuit
already crosses unity a second time at ss_cold: 23.5 deg at zero input and
-4.4 deg at +1 uA, gain margin 2.7 and 1.2 dB.

Earlier candidates with PMOS copies of 100 to 300 um2 of gate, strong
inversion and poly degeneration (0.4 to 0.7 % sigma by the kit's Vth
mismatch) resonated at 4 to 10 MHz whenever the PMOS path carried the loop,
and could not source 20 uA at ss_cold with 0.13 to 0.2 V across the
degeneration. Reaching the plan's 0.3 % a half needs a class-AB control
whose GP node is not loaded by the copy's gate area, or a revised budget.

## Run

Loop bench circuit in a scratch deck outside the repository, ss_cold, 0 and
+1 uA, no mismatch, schematic.
