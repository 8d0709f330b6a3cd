# ci_budget, attempt 2

Change: the dc bench's code sweep stepped in half codes, the weight pins
that change moving half-way at the intermediate point, to cut the Newton
iterations of each code step (tried on copies of the dc bench's decks, not
committed).

Figure: 755 iterations for 16 codes against 400 with whole steps, so the
dc run got slower (7.6 CPU-minutes at tt against about 3.6); a Gray-code
order gave 430 and device bypass kept 400. The dc bench, 145 of the 252.6
CPU-minutes in CI, keeps whole steps at about 22 iterations a code.

Run: the sweep decks of build/signoff/dc_final (tt) rerun by hand with
ngspice's rusage, and signoff sim signoff/ampladd.toml dc --corner tt
--samples 0 --out build/signoff/dc_half for the whole bench (same figures
as before, inl 0.7199 and dnl 0.9895 LSB).
