# dnl, attempt 4

## 1 Change

The conveyor's PMOS floor current was halved from about 2 uA to about 1 uA
(M25 W1/L4), with C2 at 5.0 pF for the gain margin. The unit stays W32/L2.
With a positive input the idle ladder carries the floor, and its division
error at a few uA (code 64 off its weight by -2.7 % at 3 uA on the ladder
bench's netlist) is subtracted from the loaded ladder's output
(doc/attempts/function_typical-1.md).

## 2 Figure

The dc bench at tt without mismatch, schematic, reads dnl 0.95 LSB at the
carry 63 to 64, inl 0.92 LSB and a least step of 0.26 LSB, against 1.88,
1.25 and 0.34 LSB with the 2 uA floor and 0.99, 0.72 and 0.0105 LSB on the
design of commit 6fcfd39 (old conveyor, floor near 0.65 uA). The ladder's
own division error remains, so dnl stays over 0.8 LSB before mismatch.

## 3 Runs

`signoff sim signoff/ampladd.toml dc --corner tt --samples 0`, in
/tmp/runs/w3/dc_tt (2 uA floor) and /tmp/runs/w6/dc_tt (1 uA floor with
C2 5.0 pF).
