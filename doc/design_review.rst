.. ---------------------------------------------------------------------------
.. design_review.rst   Ampladd design review findings and their cover
.. ---------------------------------------------------------------------------

==========================
Ampladd design review
==========================

1 Findings on the plan
======================

The plan was read against the specification in three independent passes,
each hunting one kind of failure, and then fixed. The table below keeps each
failing case, its severity, the fix adopted and the test or run that covers
it. Rows marked "pending" are listed in ``signoff/pending`` until they run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A ladder with its gates at VDD acts as one nfet from its input to S/D and pinches off near
       11 uA at ss_cold, so +20 uA at code 127 gives about 11 uA out. Sized for 24 uA instead,
       1 mV between S and D costs 1 to 2 LSB.
     - serious
     - Reversed ladder on a replica-set gate rail V_G. Current enters at S/D and leaves at the
       ladder input, every leg is saturated at its S/D end, and the bit drivers run from V_G.
       The replica sits in ladder_pair beside the ladders, so that it can be matched in the
       drawn core.
     - xfer at +-20 uA and +-127 (row function_corners); ladder bench (benches/ladder.sp) at
       every corner: ladder_input_headroom, V(L) at 24 uA, 0.469 V worst (ff_cold, limit
       0.45); ladder_d_offset, INL change with D 20 mV off S, 0.106 to 0.157 LSB against the
       plan's 0.05 (pending); ladder_dnl and ladder_inl, 1.83 and 1.24 LSB worst (ff_hot,
       pending). Ladder bench, schematic
   * - 2
     - NMOS summing inputs at 0.5 V leave no room for the sunk output copy's cascode at
       VOUT = 0.5 V, ss_cold, code -127, +20 uA.
     - serious
     - Summing inputs are regulated PMOS sources at V_S (0.910 V at tt, whole-core operating
       point of the rin bench, schematic, against the plan's 1.0 V). Path A sources into IOUT, path B is
       turned by a low-voltage-cascode NMOS mirror and sinks from IOUT.
     - xfer at vout 0.5 and 1.1 V (row function_corners); rout over 0.5 to 1.1 V
   * - 3
     - The push-pull PMOS drains into X with 1.1 to 1.5 V across it while its copy has 0.3 to
       0.6 V, so HN - HP carries a part that moves with VDD and changes sign with b7.
     - serious
     - Push-pull PMOS cascoded at X, and each half copy drain-matched to the device it copies.
     - halves bench (benches/halves.sp) at every corner: halves_offset, 0.049 to 0.064 uA
       (limit 1.0); halves_gain, 0.70 to 1.33 % FS against 0.5 (pending, the copies' drains sit
       at 0.26 V against 0.29 V at X under the ladder load). Halves bench, schematic; dc offset
       at -127
   * - 4
     - The sensor's 1 Mohm returned to VSS draws 0.3 to 0.5 uA that calibration never sees.
     - serious
     - VCM is a port, the bench returns the sensor's 1 Mohm to it, and the budget carries
       (V(IIN) - VCM) / 1 Mohm.
     - every bench uses this sensor model (benches/parts.spice, benches/cal.sp)
   * - 5
     - PMOS sign switches with the gate at 0 V pass about 1.1 V at ss_cold, below their
       threshold with body effect.
     - serious
     - The sign circuit steers at cascode level with no series switch.
     - ladder bench at every corner with the sign circuit in both positions
       (ladder_input_headroom); xfer at every corner, +-20 uA
   * - 6
     - A search that keeps each bit while the first polarity holds rounds down and leaves up to
       one step.
     - serious
     - A 0.05 uA half-step cell opposes the trim during each magnitude trial, so the result
       rounds to the nearest step.
     - ``make rounding``: 383 offset cases in 10 nA steps over +-1.6 uA and at every half step;
       dc offset_127
   * - 7
     - A class-A park of 16 uA cannot take +20 uA; the pin runs to a rail during calibration and
       CAL_DONE rises before the conveyor recovers.
     - serious
     - Switched park rated for +-30 uA, T-switch S_in, and a settle count before CAL_DONE.
     - cal with IIN held at -20, 0 and +20 uA (rows cal_held_input_offset and
       cal_held_input_settle) at tt; ss_cold and ff_hot pending
   * - 8
     - No reset pin in the specification; with RST_N high from power-up the flops can wake
       done, and calibration can run at 1.3 V.
     - serious
     - Internal bias_ok combined with RST_N through a two-flop synchroniser.
     - cal with RST_N tied high on a 10 us ramp (row cal_reset_tied); the 1 ms ramp and the
       Icarus reset case pending with the logic's bench
   * - 9
     - A PMOS-input OTA holding the pin at 0.5 V needs 1.75 V at ss_cold.
     - serious
     - VCM of about 0.3 V with a weak-inversion PMOS pair, NMOS switches.
     - loop at every corner, opened at in_steer's X pin so that the return through the
       sensor's 1 Mohm and VCM is inside the loop (worst 80.8 deg, ff_hot, -20 uA, loop bench,
       schematic)
   * - 10
     - Sizing the halves for 40 nA of sign-dependent mismatch needs 70 to 270 pF on the
       class-AB gates.
     - serious
     - Two trim codes, searched at +127 and -127 and selected by b7.
     - dc offset_all_codes over 8 seeds; cal cycle count
   * - 11
     - CI needs about 103 CPU minutes, 52 minutes on 2 cores.
     - minor
     - The dc bench sweeps its codes in one .dc run per sign and level.
     - CI wall time recorded in the README
   * - 12
     - VDD at ss_cold is below Vgs(n) + Vsg(p) of the push-pull at 2 uA, so a class-AB control
       that stacks an nfet and a pfet diode cannot bias.
     - serious
     - The class-AB control sets GP feed-forward from a copy of GN (XM21 against the XM20
       sources, mirrored into a cascoded PMOS diode), so no nfet and pfet diode are stacked
       across VDD. This departs from the plan, which asks for a loop; Iq is set by device
       ratios, and at +20 uA the PMOS side turns fully off (about 2.6 pA a device at tt,
       loop bench, schematic). The change has had no reviewer's reading yet
       (``signoff/pending``, class_ab_review).
     - cal row startup, the conveyor's quiescent current per side after a supply ramp from
       zero, read as device currents in the transient (tt 2.62 uA, ss_cold 2.44, ff_hot
       2.78, cal bench, schematic); loop at every corner

2 Second reading of the plan
============================

A later reading of the plan found the cases below. Each was checked against
the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 13
     - The dc bench decides from operating points, so its comparator is ideal. With a 0.5 MHz
       settle a trial threshold can be missed by the real search, leaving 0.125 uA.
     - serious
     - Trials take two cycles, so the comparator integrates a trial that has settled for a
       whole high phase.
     - cal row offset_127_after_search at every corner (tt: 0.047 uA, cal bench, schematic);
       seeds near a trial threshold not chosen yet (signoff/pending, cal_seeds)
   * - 14
     - One decision per cycle makes each rising edge both end a trial and start the next, so
       the flops can capture the previous or an erased decision.
     - serious
     - Each trial takes two cycles. The comparator latches into its own flop on the first
       rising edge and the logic reads it on the second, so a decision and its use never
       share an edge. Calibration takes 33 cycles.
     - cal row cal_cycles (tt: 33 cycles, cal bench, schematic, with the logic through
       d_cosim); ``make rounding`` checks the 33-cycle sequence. The cal run also showed
       that an input bridge with a band between two thresholds made Icarus see two rising
       edges per clock; the bridge now has one threshold (doc/failures.md)
   * - 15
     - VCM is offered as the sensor's return but is not designed to carry the signal current.
     - serious
     - The port table states that signal current must not return through VCM, which is rated
       for the sensor's return resistor alone (1 uA at most).
     - rin row vcm_load (VCM shift at 1 uA): 0.070 to 0.128 mV over the five corners,
       rin bench, schematic
   * - 16
     - The regulated summing sources slow down at low codes because their current falls with
       the code.
     - serious
     - Equal standing currents are drawn from S_A and S_B and cancel in the subtraction.
     - bw row bandwidth_low_codes at codes +-1 and +-32: 0.67 to 1.50 MHz at code 1 over
       the five corners, bw bench, schematic
