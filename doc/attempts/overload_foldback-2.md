# overload_foldback, attempt 2

## 1 Change

The cascodes of the summing sources and of their copies (XMPC_SA, XMPC_SB,
XMPC_DA, XMPC_DB, XMPAO, XMPAC and XMPBC in sum_mirror) sit in their own
n-wells, tied to their sources, instead of on VDD. Without the body effect
their Vsg falls, so the cascode sources Y_SA and YA sit about 63 mV lower
at ss_cold and +20 uA, and the summing source XMPS_SA keeps more Vds.

## 2 Figure

The overload bench at ss_cold reads 4.12 LSB of fold-back, against 0.1,
and 3.82 LSB from the same deck run by plain ngspice. The source still
enters its linear region: at +38 uA G_SA has reached 0 V, E_SA sits at
1.392 V and Y_SA at 1.315 V, so XMPS_SA has 77 mV of Vds. The output then
peaks at 38.4 uA and falls back by 0.6 uA as S_A collapses to 0.59 V and
the ladder moves current to the dump D_A. The ceiling rose from about
34 uA to 38.4 uA, short of the 41.5 uA that HN carries at +40 uA.

## 3 Runs

`signoff sim signoff/ampladd.toml overload --corner ss_cold --samples 0
--out /tmp/runs/w1/overload_ss_cold`, schematic, and a copy of its deck
that saves the summing nodes (/tmp/q/ovl_tr.sp).
