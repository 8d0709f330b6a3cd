# ci_budget, attempt 5

## 1 Change

The dc bench's two sweeps of each sign (every code at zero input after the
trim search, then every code at +10 uA from a second start) were joined in
one nested sweep, `dc isens 0 10u 10u vcode 127 0 -1`, with the input as
the inner sweep, so that each code is stepped once and the second start
run falls away. Tried on a copy of the positive sign's sweep deck of the dc
run at tt, with the run's own .spiceinit, not committed.

## 2 Figure

The single sweep at zero input with its search takes 3243 Newton
iterations and 55.9 s of user time. The nested sweep fell back to dynamic
and then true gmin stepping at 44 of its first points and had not finished
after 12 minutes, when it was stopped. Each outer step changes the code and
takes the input from +10 uA back to zero at the same time, and that double
step leaves Newton's basin. The bench keeps its separate sweeps.

## 3 Run

/tmp/q/nest/nest.sp and /tmp/q/nest/flat.sp, copies of sweep_0_0.sp from
`signoff sim signoff/ampladd.toml dc --corner tt --samples 0 --out
/tmp/runs/w3/dc_tt`, run by `ngspice -b` in the same folder.
