# dnl, attempt 3

Change: the unit's W and L swept at a fixed V_G replica topology, on copies
of the ladder bench's netlist with every ladder and replica unit set alike,
to find a size that holds the division error while giving 0.25 % a unit.

Figure: ladder_dnl without mismatch, in LSB, at tt and ff_hot.

| Unit      | Area (um2) | tt   | ff_hot |
|-----------|------------|------|--------|
| W32/L2    | 64         | 1.00 | 1.83   |
| W32/L8    | 256        | 3.25 | 4.16   |
| W128/L8   | 1024       | 1.95 | 2.69   |
| W128/L2   | 256        | 3.26 | 5.61   |
| W256/L4   | 1024       | 4.45 | 6.74   |
| W512/L8   | 4096       | 5.41 | 8.33   |

The S and D level (V_S, 0.91 V at tt) was swept as well, on the same
copies with S and D held by sources, to see whether legs taken out of
saturation divide better. ladder_dnl at tt, in LSB:

| Unit    | 0.7 V | 0.8 V | 0.91 V | 1.0 V | 1.1 V |
|---------|-------|-------|--------|-------|-------|
| W32/L2  | 1.74  | 1.37  | 1.00   | 0.74  | 1.05  |
| W32/L8  | 2.52  | 2.95  | 3.25   | 3.40  | 3.54  |
| W128/L8 | 2.61  | 2.20  | 1.95   | 1.81  | 1.66  |

No unit of 256 um2 or more comes near the W32/L2 figure, at a higher or a
lower inversion level, so the error is not channel-length modulation that a
longer unit removes. Of the sizes tried, W32/L2 gives the least error.
Lowering V_S, which takes the legs towards their linear region, makes the
W32/L2 ladder worse, not better, so saturation alone does not explain the
error. The cause inside the kit model was not isolated. Stacked legs
(attempt 1) are the one form that met the ladder rows, at a cost in speed
and with too small a unit for mismatch. The design keeps the W32/L2 unit,
and dnl, inl, monotonic, ladder_dnl and ladder_inl stay pending.

Run: /tmp/runs/main/explore/sweep.sh on copies of the tt and ff_hot runs of
the ladder bench (ngspice -b, the bench's own control), and vs.sh for the
V_S sweep, outside the repository.
