# dnl, attempt 2

Change: every unit of m2m_ladder and of the V_G replica in ladder_pair
lengthened from W32/L2 to W32/L8 (256 um2, 0.21 mV threshold sigma), the
size that the plan names for about 0.25 to 0.3 % a unit.

Figure: the ladder's own division error grew. Ladder bench without
mismatch: ladder_dnl 3.25 LSB at tt, 1.85 at ss_cold and 4.16 at ff_hot
(W32/L2: 1.00, 0.53 and 1.83), ladder_inl 1.79, 1.17 and 2.27 LSB. The
error sits at every eighth code: bits 0 to 5 carry 4.79 uA at code 63 for
4.92 expected at 10 uA, and bit 6 alone 5.12 uA. With V_S at 0.91 V and
V_G at 1.34 V (tt) every leg is saturated at its S and D end, and the kit
model's saturated unit does not divide as its linear series units do. The
change was not kept.

Run: signoff sim signoff/ampladd.toml ladder --corner tt,ss_cold,ff_hot
--samples 0 -j 3, schematic, run folder /tmp/runs/main/ladder1 (outside
the repository).
