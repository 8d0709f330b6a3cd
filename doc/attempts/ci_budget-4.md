# ci_budget, attempt 4

Change: the dc, cal and settle decks solve on KLU (`.option klu`) instead
of ngspice's default sparse solver.

Figure: the dc bench at tt took 102 s of user time against 154 s, with
every figure the same to the last printed digit (inl 0.71989, dnl 0.9895,
min_step 0.0105 LSB, offset_127 0.047407 uA). The Newton iterations do not
change; the time of each iteration falls because the matrix of the whole
core (about 480 devices) is factored faster. The cal bench at tt gave the
same figures as before (function_typical 1.0921 % FS, 33 cycles), but its
time on a loaded machine did not show a clear gain. Measured on the same
machine: every DC point of the whole core costs about 22 Newton iterations
whatever the size of the step (1 mV steps of the output voltage 22.7 a
point, 0.1 uA steps of the input 24.8), tolerances and device bypass change
it little, a sweep that alternates the input between 0 and 10 uA at each
code fails Newton, and a quasi-static transient sweep took 540 s for 32
codes. The change is kept; the whole run is still over 150 CPU-minutes
(the README's table of the final CI run gives the figure).

Run: signoff sim signoff/ampladd.toml dc --corner tt --samples 0, with and
without the option, and the same for cal, on copies outside the
repository.
