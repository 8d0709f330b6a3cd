# newton_fallbacks, attempt 2

Change: a DC path for every node that floats in normal mode, as 1 Mohm to
VSS in a diagnostic copy of the tt netlist (not committed): CMPI and the
comparator latch and its stack nodes, the trim stack nodes K0 to K3, KH,
SA0 to SA3, SAH, SB0 to SB3, SBH and HM, the park amplifier's PG, PD and
PT, bias_ok's KN and KS, and VCNC in sum_mirror.

Figure: the whole core still fell back to gmin stepping at every cold op
(4 of 4 points of a sweep at which nothing changed, 9848 iterations).

Run: the newton bench's deck at tt, code 127, zero input, with the patched
netlist, outside the repository.
