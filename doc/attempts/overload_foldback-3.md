# overload_foldback, attempt 3

## 1 Change

As attempt 2, and the cascodes of the S sources and of their copies
(XMPC_SA, XMPC_SB, XMPAO, XMPAC and XMPBC) widened from W40 to W100 at
L0.5, which lowers their overdrive at 40 uA. The D cascodes stay at W40,
since the dump sources carry little current at full scale.

## 2 Figure

The overload bench reads 0 LSB of fold-back at ss_cold and ff_hot, so the
row is met there. At ss_cold and +20 uA, code 127, the summing sources
XMPS_SA, XMPA, XMPS_SB and XMPB keep 149 to 154 mV above saturation,
against 38 to 43 mV before the change. The output cascode XMPAO keeps 51 mV
above saturation with the output at 1.1 V, against 133 mV before, because
its source YA follows Y_SA down. The regulation margin at ff_hot is
48.8 deg (49.3 before), and settling at ss_hot and the bandwidth at ss_cold
still meet their rows.

## 3 Runs

`signoff sim signoff/ampladd.toml BENCH --corner C --samples 0 --out
/tmp/runs/w2/BENCH_C`, schematic, for overload at ss_cold and ff_hot,
regloop at ff_hot and ss_cold, settle at ss_hot, rout and bw at ss_cold.
The saturation margins come from a private op deck on the cells of the
overload run (/tmp/q/h_cells_w2.sp and /tmp/q/o_cells_w2.sp).
