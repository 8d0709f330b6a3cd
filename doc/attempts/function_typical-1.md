# function_typical, attempt 1

## 1 Cause

At tt the largest transfer error of the cal bench lay at code +64 and
+20 uA, 10.309 uA for 10.000 (1.54 % FS). With a positive input the NMOS
side of the class-AB stage feeds ladder A with the input plus the PMOS
side's floor, and ladder B carries the floor alone. The ladder's division
at code 64 depends on its own current. On the ladder bench's netlist with
S and D held at V_S, the current of code 64 is off its weight by -2.7 %
at 3 uA, 0.0 % at 10 uA and +2.6 % at 23 uA. The output is the difference
of the two ladders, so the error of the idle ladder at the floor adds to
that of the loaded one. Raising V_S by up to 150 mV moved the two ends in
opposite directions and did not cut the sum.

## 2 Change

The floor mirror M25 of the conveyor went from W2/L4 (a unit copy of M1,
about 2 uA) to W1/L4 (about 1 uA), and C2 at X from 3.9 to 5.0 pF, which
restores the gain margin near zero input that the lower floor takes at
ss_cold (4.39 dB with the floor alone, 6.42 dB with C2).

## 3 Figure

Cal bench at tt, schematic: function_typical 1.29 % FS against 1.54 before
the change. The dc bench at tt without mismatch reads inl 0.92 LSB, dnl
0.95 LSB and a least step of 0.26 LSB, against 1.25, 1.88 and 0.34 with the
2 uA floor. The conveyor's hand-over margin falls by about 3 deg (row
conveyor_handover_margin).

## 4 Runs

`signoff sim signoff/ampladd.toml BENCH --corner tt --samples 0`, schematic:
cal in /tmp/runs/w2/cal_tt (before) and /tmp/runs/w4/cal_tt (floor alone),
dc in /tmp/runs/w3/dc_tt (before) and /tmp/runs/w4/dc_tt (floor alone),
loop at ss_cold and ff_hot in /tmp/runs/w4/loopd_C and /tmp/runs/w5/loop_a_C.
The ladder figures come from a copy of the ladder bench's tt deck
(/tmp/q/lad/run/spec/ladder/tt/ladvs.sp). The kept change with C2 is
confirmed in /tmp/runs/w6.
