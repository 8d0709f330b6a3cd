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
       pending; cause in row 25). Ladder bench, schematic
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
     - cal with IIN held at -20, 0 and +20 uA (rows cal_held_input_offset,
       cal_held_input_settle and the other cal_held_input rows) at tt in CI. Run once outside
       CI at the other four corners (signoff sim cal --corner ss_cold,ff_hot and
       ss_hot,ff_cold, schematic): offset 0.042 to 0.053 uA, settle 0.062 LSB at most, 33
       cycles; error_pct_fs misses at ss_cold and ff_hot through the lost weight
       change (doc/failures.md). In CI at those corners it waits until the corners are closed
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
     - The dc bench was to sweep its codes in one .dc run per sign and level. Every
       whole-core DC point needs gmin stepping, so it became a command bench that simulates
       about 30 codes a run (doc/failures.md).
     - CI wall time and each bench's runs and time recorded in the README: 1657 s wall on
       8 cores and 207 CPU-minutes for the CI run of commit c91e253, over the 150 allowed
       (``signoff/pending``, ci_budget); not yet run on 2 cores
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
       2.78, cal bench, schematic, CI run of commit c91e253); loop at every corner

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

3 Review of the class-AB control as built
=========================================

The conveyor's class-AB control is built feed-forward (row 12 above), not as
the loop of the plan. It was read by one reviewer who had only the
specification, the plan and the conveyor and in_steer netlists. Figures
marked "sim" come from the reviewer's ngspice runs of the conveyor with
in_steer on the schematic, with ideal bias currents, an ideal VCM of 0.3 V
and HN and HP held at 0.3 V, and mismatch from the kit's threshold-only
mismatch libraries with seeds 1 to 40; "hand" marks hand analysis. None of
these runs is part of the project's benches yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 17
     - Near the hand-over of the PMOS side, about +2 to +3 uA input, the loop crosses one a
       second time. Sim, ff, 1.98 V, -40 C, +2.5 uA: 26 deg at 5.4 MHz and 0.5 dB of gain
       margin; a 0.2 uA step rings at 6 MHz for 1.6 us. Sim, ss, 1.62 V, -40 C, +3 uA:
       53.8 deg. With mismatch (ff, -40 C) 6 of 8 seeds reach 0 dB of gain margin, and seed
       3 oscillates at 6.7 MHz with 1.16 uA peak to peak on HN - HP. Cause (hand): the PMOS
       path has about 9.9 times the gain of the NMOS path down to cut-off, while the poles
       at G and GP fall with the current in XM22.
     - serious
     - Hold the off side at a minimum current with a minimum-selecting class-AB loop, or
       cut the feed-forward gain and give XM22 and XM30 a floor current, so that the G and
       GP poles stay above the crossover at every input. Not done yet.
     - project row conveyor_handover_margin, loop bench on the whole core at +2.5, +3, +3.5
       and +4 uA with every crossing read: 52.1 deg at ff_hot and 54.5 deg at ff_cold, both
       at +3.5 uA (schematic, pending); a sweep from -5 to +5 uA with seeds and a transient
       kick at the worst input are pending (``signoff/pending``, class_ab_handover)
   * - 18
     - HP is copied from node G, through two ratioed pairs (XM23 against XMHP, XM30 against
       XMP) at high gm/Id. Sim at -20 uA over 40 seeds: HP/Ip sigma 8.1 % at tt, 9.4 % at
       ss_cold, 6.9 % at ff_hot; after the zero-input offset is removed, sigma 1.38 uA at
       tt and 1.60 uA at ss_cold, worst 3.2 uA, against the plan's 0.3 % sigma a half.
     - serious
     - Take HP from the push-pull PMOS current through as few ratioed pairs as possible, in
       strong inversion and sized for the plan's figure (hand: about 700 times the present
       area), or revise the budget with a gain trim. Not done yet.
     - a transfer run with mismatch at -20, -10, +10 and +20 uA that gives each half's
       gain (pending, ``signoff/pending``, halves_mismatch)
   * - 19
     - Offset before trim from the conveyor alone at zero input, sim: mean +113 to +117 nA,
       sigma 255 to 338 nA; mean plus 3 sigma is 1.13 uA at ss_cold, over the plan's 1.0 uA
       for every source together, leaving 0.37 uA of the +-1.5 uA trim range.
     - serious
     - As row 18.
     - dc row offset_before_trim with 8 seeds at every corner (printed, stretch); a limit on
       it against the trim range is pending (``signoff/pending``, halves_mismatch)
   * - 20
     - Quiescent current about 2.6 uA a side, not 2 uA (hand 2.75 uA; sim 2.47 to 2.72 uA
       over the corners, 2.24 to 2.96 uA with mismatch).
     - minor
     - Inside the 1 to 4 uA of the startup row; the design value is 2.6 uA.
     - cal row startup at every corner (2.44 to 2.78 uA, cal bench, schematic, CI run of
       commit c91e253)
   * - 21
     - XM31 has 36 mV of Vsd - Vdsat at +2 uA, ff, 1.62 V, 125 C (sim), below the 50 mV rule.
     - minor
     - Lower CPB or give XM31 more room. Not done yet.
     - the crossing runs outside CI (fast and hot at low supply), pending with the corners
   * - 22
     - Crossover nonlinearity without mismatch, sim: 54 to 141 nA from an endpoint line over
       +-20 uA, worst at -7 uA (ff, 1.62 V, 125 C); THD -50.0 to -56.0 dBc.
     - minor
     - Follows the fix of row 18.
     - the model's input-nonlinearity term (pending with the model)
   * - 23
     - HN copy (XMHN against XMN) sigma 1.66 % at +20 uA (sim, tt), against 0.3 %.
     - minor here
     - Resize, or revise the budget.
     - as row 18

The reviewer found no fault in start-up (ramps of 1 and 10 us, inputs 0 and
+-20 uA, at tt, ss_cold and ff_hot: settled within 2.4 us, never with both
sides off), in the reversal from +20 to -20 uA and back (within 78 nA in
1.05 and 1.41 us), in the margins at 0 and +-20 uA (80.9 to 107.3 deg), in
the input resistance (156 ohm at most, at +3.6 uA) or in the headroom at
ss_cold (68 mV or more in the GN to GP path). Not read: the extracted
layout, the real bias generator and loads, calibration mode, the sf and fs
corners, noise, and reversal and start-up with mismatch.

4 Review of the first landing
=============================

The first landing was reviewed by reading its netlists, benches and logic,
running the whole sign-off once and the cal bench at tt, and looking at the
cal waveforms. Each finding below has its fix at the cause where one was
found, and the test or run that covers it. Figures are from the schematic;
"CI" names the CI run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 24
     - Weight changes after calibration were lost: at tt with -20 uA held, the step from -127
       to +64 left D5 high (24.7 % FS); at ss_cold the sign stayed (127.6 % FS).
     - serious
     - Found in ngspice's d_cosim, not in the logic: an output held back for a later step was
       withdrawn when ngspice backed that step up, and never sent again. d_cosim's delay is
       now 50 ns, above the bench's largest step, so every logic output comes 49 ns later
       (doc/attempts/cal_weight_changes.md).
     - cal row cal_weight_changes, 32 weight windows after calibration, 0 misses at all five
       corners (cal bench, CI run of commit 57dd0e1); error_pct_fs read in every chained
       segment (rows cal_*_function, 1.52 % FS worst, ff_hot, +20 uA held)
   * - 25
     - DNL 0.99 LSB at tt without mismatch and up to 2.35 LSB with it; the ladder unit
       (W32/L2, about 0.84 % sigma) was too small for the plan's 0.4 LSB at 3 sigma.
     - serious
     - Cause, found on the ladder alone with ideal V_G, S and D: in the kit's model a
       saturated unit does not carry the current that the same unit in its linear region
       predicts (0.92 to 1.17 times over the legs' currents), so the 1:2 division fails at
       the carries. A ladder with stacked legs was built and reviewed (rows 34 to 39): three
       units on V_G and one switch unit a leg, every device W48/L3 nf=4 (144 um2, 0.13 LSB
       sigma at the 63 to 64 carry), V_G from a folded regulator. It meets DNL on the ladder
       (0.24 to 0.50 LSB) and in the whole core at tt (0.24 LSB), but its gate load at the
       quiescent half current slowed the whole circuit: bandwidth at code 127 fell from 12 to
       0.8 MHz (tt; 0.67 MHz at ss_hot), code 1 to 59 kHz, the settle bench read 8.9 LSB at
       2 us, and the locked row function_typical read 1.93 % FS at tt with 9 of 32 weight
       windows wrong (cal bench). So the first ladder stays in the design; the stacked
       ladder needs a common floor current at both ladder inputs or smaller units first.
     - dc rows dnl, inl, monotonic with 8 seeds at every corner (pending); ladder bench
       ladder_dnl, ladder_inl (pending)
   * - 26
     - The dc bench built most codes from bit weights, which differ from simulated codes by up
       to 1.58 LSB under mismatch.
     - serious
     - Every magnitude code of both signs is simulated at zero input and at +10 uA, in
       nodeset-started sweeps that run from point to point (doc/failures.md). The built curve
       and the row dc_superposition are removed.
     - dc rows at every corner and seed, CI run of commit 57dd0e1: offset_127 0.054 uA,
       offset_all_codes 0.082 uA (met); inl 1.58, dnl 1.95, monotonic -0.95 LSB (pending,
       row 25)
   * - 27
     - Every whole-core op needs gmin stepping and a code step fails Newton.
     - serious
     - Not reached after three recorded attempts (doc/attempts/newton_fallbacks-1 to -3):
       single blocks and a seven-transistor OTA and pass-device loop of the kit's devices
       fail plain Newton from a cold start in the same way, and floors or parked nodes do not
       fix the whole core. The benches that sweep start from a nodeset instead.
     - newton bench at every corner: newton_fallbacks 2 and newton_iterations 1936 to 3873
       (pending)
   * - 28
     - The output still moved by 0.5 to 0.9 LSB between 1 and 2 us after a weight change.
     - serious
     - The settle bench reads the output 2 us after full-scale weight changes and input steps
       against a 30 us hold. With the ladder in the design the tail after a sign change is
       about 0.6 LSB at 2 us and decays over some 10 us with V_G's recovery (tt); it stays
       inside 1 LSB, so no change was made.
     - settle bench at every corner, CI run of commit 57dd0e1: settle_code 0.17 to 0.62 LSB,
       settle_input 0.19 to 0.61 LSB
   * - 29
     - The regulation loops had no phase margin; startup printed nothing; a note claimed gear.
     - serious, minor
     - Done in the previous landing: loops opened at reg_amp's FB pin, quiescent current read
       from the transient, the note corrected.
     - regloop, cal (startup) rows at every corner
   * - 30
     - HP's copy of the push-pull current has about 8.7 % sigma; no row ran the transfer with
       mismatch.
     - serious
     - A redesign of the conveyor was built: HP copied on GP by copies of the push-pull PMOS
       units into one NMOS mirror, both copies drain-matched to the ladder load by replicas
       of the steering cascode, and a floor current on the PMOS side of the class-AB
       control. On its own benches it meets halves_gain (0.15 to 0.30 % FS) and the hand-over
       margin (61.5 deg worst), but HP's sigma is still 3.5 % a half against 0.3 %, the
       transfer with 8 seeds reads up to 5.4 % FS at ss_cold. One reviewer read it (rows 40
       to 46); it is not in the design yet.
     - pending (halves_mismatch); the xfer row with 8 seeds comes with the conveyor change
   * - 31
     - Calibration ran below the supply range: CAL_DONE rose during a 1.40 V hold at tt and
       ss_cold, and at 1.20 V at ff_hot.
     - serious
     - A supply detector in bias_gen feeds BIAS_OK: a dense PMOS diode and a 150 kohm resistor
       set a current that must exceed a 1 uA copy of IREF, with a switched half copy for
       hysteresis. BIAS_OK low resets the logic, which calibrates again when it returns.
     - supply bench at every corner, CI run of commit 57dd0e1: supply_release 1.46 to
       1.59 V, supply_drop_margin 0.19 to 0.33 V over the core's own hold limit; cal rows
       cal_low_supply_hold (CAL_DONE low during a 40 us hold at 1.40 V, all five corners)
       and cal_low_supply_offset (0.053 uA worst, ff_cold), same run; ``make ramp_1ms``
       recorded in doc/cal_ramp_1ms.md. In that variant the logic's output bridges still
       drive the corner's supply, not VDD (signoff/pending, logic_bridge_supply)
   * - 32
     - The tied-reset run counted 37 cycles for 33.
     - minor
     - Cycles are counted from the later release of RST_N and BIAS_OK, and every window is
       timed from CAL_DONE.
     - cal rows cal_tied_cycles and cal_*_cycles, 33 at all five corners (CI run of commit
       57dd0e1)
   * - 33
     - CI had no room: 206 CPU-minutes against 150.
     - serious
     - The cal variants of a corner share one transient (five chained calibrations), but
       every corner now runs them, and the dc bench simulates every code, so the run grew to
       252.6 CPU-minutes (CI run of commit 57dd0e1: dc 145, cal 58, xfer 18, rout 12). Not
       met.
     - pending (ci_budget)

5 Review of the stacked-leg ladder
==================================

The stacked-leg ladder (row 25), which is not in the design yet, was read by
one reviewer who had only the
specification, the plan and the change, at its first commit, whose V_G
regulator still used low-threshold PMOS devices. The reviewer simulated the
ladder with bias_gen, S and D held at V_S and ideal half sinks, and with the
kit's mismatch (seeds 1 to 5 at ff_hot, 1 to 3 at tt). The regulator that
replaced the low-threshold one was not part of the reading. Figures marked
"review" come from those runs; the others name their bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 34
     - With the halves unequal, as at +10 uA input (12 uA into one ladder, 2 uA into the
       other), each ladder's division error depends on its current and the two add at the
       63 to 64 carry. Review, nominal: DNL 0.77 (tt), 0.96 (ss_hot), 0.83 (ff_hot); with
       mismatch up to 1.08 LSB at ff_hot. The ladder bench feeds both ladders 10 uA.
     - serious
     - The dc bench on the whole core, with the currents the conveyor delivers, read DNL
       0.24 LSB at tt nominal with the stacked ladder. A common floor current at both
       ladder inputs, which would also speed up the lightly loaded ladder (row 25), is the
       fix in view; not done.
     - a ladder bench case with the halves' own currents is not added yet
   * - 35
     - Trapezoidal integration misreads the ladder currents after a code change: at ff_hot,
       63 to 64, the output sits 3.7 to 5.9 LSB low for 20 us while gear gives the DC value
       within 2.4 nA after 0.5 us (review). Node voltages agree within 0.5 mV.
     - serious
     - For the stacked ladder, every transient bench must integrate with gear. On the
       settle bench the stacked ladder gave the same figures both ways; the first ladder
       was run with the default method only.
     - to be set with the stacked ladder
   * - 36
     - The first V_G regulator used ten pfet_01v8_lvt devices; the specification allows only
       nfet_01v8 and pfet_01v8.
     - serious
     - The regulator was redesigned with a folded NMOS pair on the two allowed devices, every
       device 0.15 V or more above saturation at every corner.
     - on the stacked ladder's branch, a netlist test fails on any other device model
   * - 37
     - ladder_pair drew 78 uA at tt with the first regulator, about 162 uA for the IP against
       the plan's 130 uA (review).
     - minor
     - The new regulator draws 30 uA in all for ladder_pair at tt (ladder bench op).
     - cal row supply_current with the stacked ladder, not run yet
   * - 38
     - ladder_d_offset is missed at ff_hot (0.053 LSB): the bit-0 switch has 94 mV of drain
       voltage at 125 C with V_S at 0.84 V.
     - minor
     - More V_S - V(L) at the fast hot corner; V_S comes from bias_gen. Not done.
     - ladder bench ladder_d_offset (pending with the first ladder too)
   * - 39
     - After a full-scale code step at ff_hot V_G dips 100 mV and V(L_A) at 12 uA falls to
       0.436 V for about 0.3 us, below the plan's 0.45 V; VOFF jumps 386 mV (review, first
       regulator).
     - minor
     - The new regulator recovers V_G within 1 mV in 0.18 to 0.29 us; the dip with the real
       half copies at 24 uA is not checked yet.
     - a transient with the conveyor's halves at 24 uA is not added yet

The reviewer found no fault in the headroom at ss_cold (every ladder switch
and regulator device saturated with 50 mV or more to spare), in the 63 to
64 carry under mismatch with equal halves (0.32 LSB at 3 sigma at ff_hot),
in the start-up of V_G from a 20 us ramp, or in the off switches' leakage.
Not read or run: the new regulator, the conveyor, mismatch at ss_hot,
ss_cold and ff_cold, negative inputs, and the whole-core benches. The
whole-core figures in row 25 come from the dc, bw, settle and cal benches
run on the stacked ladder after the review (tt, and ss_hot for bandwidth).

6 Review of the reworked conveyor
=================================

The conveyor redesign of row 30, which is not in the design yet, was read
by one reviewer who had only the specification, the plan and the change.
The reviewer ran the project's benches and operating-point decks of their
own on the reworked conveyor, with seeds 1 to 8 at ss_cold where mismatch
is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 40
     - HP's copy gain is far over the plan's 0.3 % a half: at ss_cold, -20 uA, code 127, HP
       against the push-pull PMOS current spans -2.13 to +5.44 % (sigma 2.5 %), HN 0.86 %
       sigma; one seed leaves code 127 0.95 uA off (4.7 % FS). The nominal transfer already
       uses 1.35 of the 2.0 % FS.
     - serious
     - Either the plan's budget is revised through a review, or HP is copied without gate
       area on GP. A gain trim does not fit in 40 cycles. Open.
     - halves and xfer with seeds, with the conveyor change
   * - 41
     - The transfer with 8 seeds adds about 80 CPU-minutes to CI.
     - serious
     - Read the copies' spread on the halves bench in CI and keep the 8-seed transfer as a
       recorded make target.
     - with the conveyor change
   * - 42
     - At ss_cold and code 127 a -20 to +20 uA input step with a 5 ns edge settles within
       78 nA only after 2.15 us; the tail follows the loop's 0.42 to 0.50 MHz unity-gain
       frequency.
     - serious
     - Raise the loop's unity-gain frequency, and read the step with a 5 ns edge as well as
       the settle bench's 100 ns edge.
     - settle bench with the conveyor change
   * - 43
     - The replica cascodes that drain-match MN and the HP mirror run in triode (MNC Vds 4 to
       49 mV against Vdsat 39 to 84 mV), MN's drain sits up to 88 mV from V(HN), and MNC
       leaves MN 54 mV at ff_hot.
     - minor
     - Remove MNC or match on the copy side.
     - with the conveyor change
   * - 44
     - The PMOS floor is 0.66 to 1.08 uA over the corners and 0.60 to 0.71 uA over seeds at
       ss_cold, from a minimum-width mirror; XM31 keeps exactly 50 mV at ff_hot.
     - minor
     - Size the floor mirror as a unit copy.
     - with the conveyor change
   * - 45
     - Gain margin near zero input at ss_cold is 6.2 dB nominal and 4.2 dB at one seed, and
       no bench reads a gain margin.
     - minor
     - Print the gain margin from the loop bench and give it a row.
     - with the conveyor change
   * - 46
     - The sign asymmetry of row 40 gives about -45 dBc of distortion at 1 sigma against
       the -50 dBc stretch row (hand estimate).
     - minor
     - Follows row 40; the model will carry it.
     - model (pending)

The reviewer found the phase margin met at 13 inputs from -20 to +20 uA
at ss_cold and ff_hot and near the hand-over at every corner (61.0 deg or
more, with seeds at ff_hot), the bandwidth at codes 1, 32 and 127 at
0.72 MHz or more (ss_cold), 2.48 to 2.95 uA a side of quiescent current,
0.06 to 0.15 uA of offset before trim, 12 to 27 ohm of input resistance,
and start-up and calibration at ss_cold in 33 cycles. Not run: mismatch
through the project's halves and xfer benches, the loop with seeds at the
other corners, regloop, noise, cal away from ss_cold, and the step test
at other corners.

The reworked conveyor was brought up to rows 42 to 45 on its own branch
(C1 4 pF and C2 2.2 pF for settling, M25 as a unit copy, a gain-margin row,
the 8-seed transfer as a make target). With the present ladder it read
function_typical 1.55 % FS at tt against 1.5, and 0.33 % FS together with
the ladder of section 7 (cal bench at tt, schematic, on main with the
conveyor merged and on an integration of both branches outside main), so it
waits for that ladder and is not in the design.

7 Review of the ladder floor
============================

The stacked-leg ladder of section 5 was given a 5 uA floor sink at each
ladder input (MFA and MFB, cascoded on the sign circuit's VCAS) and a
smaller unit (nfet W48/L1 nf4), so that the lightly loaded ladder no longer
runs on the class-AB rest current alone. On its branch it meets
ladder_dnl, ladder_inl, ladder_d_offset, the bandwidth and settling rows at
the five corners and every cal row at tt. One reviewer read the change with
the specification and the plan only. It is not in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 47
     - DNL with mismatch at the 63 to 64 carry, +10 uA, seed 2: 1.12 LSB at ff_hot and
       1.32 LSB at ss_hot, against 0.8. The W48/L1 unit has 0.50 mV threshold sigma, 0.5 to
       1.1 % of current at the circuit's gm/Id against the plan's 0.25 %; a network model of
       the ladder puts the 3-sigma DNL from mismatch at 1.69 LSB.
     - serious
     - Size the unit for 0.25 % at the least favourable gm/Id (8 to 16 times the area), and
       recover speed by other means than a smaller unit. Open.
     - dc bench at ff_hot and ss_hot, 2 seeds (review), doc/attempts/dnl-1.md
   * - 48
     - The floor makes the ladders' errors count more: the same seed with the floor sinks
       off reads 0.75 LSB instead of 1.12, and at +20 uA without mismatch the 63 to 64 step
       is +0.74 LSB with the floor and +0.30 without.
     - serious
     - Remove the floor or cut it to 1 to 2 uA, and add a DNL row at the heavy ladder's
       largest current. Open.
     - dc sweeps with and without the floor (review decks)
   * - 49
     - The floor sink keeps 31 mV above saturation at ff_hot, and the light ladder's bit-0
       switch 5 to 20 mV, against the 50 mV rule.
     - minor
     - A floor sink nearer W/L 1 and a wider cascode; V_S or V(L) for the switch. Open.
     - operating points at ff_hot (review)
   * - 50
     - The dc bench falls back to gmin stepping at 34 to 54 points a run (codes below about
       60 at +10 uA, sweeping down or up), 6.5 to 8.7 CPU-minutes a run, about 300 for CI.
     - serious
     - Not found yet. Taking the held trim before any op (now in the dc bench) cured the
       first point; more Newton iterations (itl2 up to 1000) did not cure the rest.
     - dc bench at tt (build/signoff/int_dc2), decks outside the repository
   * - 51
     - The floors' own mismatch adds 0.27 to 0.39 uA at 3 sigma to the offset before trim
       (0.41 to 0.43 uA measured), which the plan does not budget; after calibration the
       offset at every code stays 0.032 to 0.037 uA.
     - minor
     - Budget it with the floor, if the floor stays.
     - dc bench offset rows (review)
   * - 52
     - The settle bench changes only the sign at full scale, so the magnitude bits, V_G and
       the switch drivers are not stepped; a magnitude step settled within 0.07 LSB at tt.
     - minor
     - Add a magnitude step to the settle bench. Open.
     - review deck at tt

The reviewer found no fault in V(L) at the largest current (0.458 V at
ff_hot), the headroom of the floors, switches and V_G regulator at ss_cold,
start-up at ss_cold with the 10 us ramp and the 1.40 V hold, the VCAS dip at
a sign change (49 mV, settled), trapezoidal against gear integration on the
settle bench at tt (0.026 and 0.057 LSB with gear against 0.089 and 0.100),
and the supply current (125.9 uA at ss_cold, 132.9 uA at tt). Not run: the
ladder bench with seeds, bw, halves, rin, regloop, loop, noise and xfer,
settle away from tt, gear on the cal bench, a 1 ms supply ramp, and dc at
tt, ss_cold or ff_cold or with more than 2 seeds.

8 Review of the third landing
=============================

The landing at commit 4dde55a was read from its netlists, benches and
pending list, and run on a clean clone; one reviewer read the design as
built with the specification and the plan. Rows 53 to 63 are its
findings, in its order, with what this landing did about each. Figures
name their runs; all are schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 53
     - A negative overload latched the conveyor: below about -30 uA the PMOS side of the
       class-AB stage ran out of current, the pin fell to -0.45 V, the off switches of
       in_steer at the pin pulled VCM down, CNB followed, and the PMOS drive cascodes turned
       off. Back at -20 uA the output stayed near 0 (tt: recovery 253 LSB, pin -0.54 V).
     - serious
     - The class-AB split current is nine 2 uA units instead of five, so the PMOS side
       reaches 43 to 55 uA over the corners; C2 at X grows to 3.9 pF to keep the gain margin
       at ff_cold_high. Recovery 0.0006 to 0.024 LSB and the pin at 0.08 to 0.50 V over the
       five corners. A pulse to -70 uA still latches at tt (in_steer's pin switches,
       pending as overload_deep). The fold-back at ss_cold (6.39 LSB) came from the summing
       sources' headroom near +34 uA and is fixed by row 65.
     - overload bench, rows overload_recovery, overload_foldback, overload_pin_low and
       overload_pin_high, every corner
   * - 54
     - Weight changes about 1 ns after a rising clock edge were lost at ss_cold (D5 held
       for 4 us, 35 LSB).
     - serious
     - Not addressed in this landing. The weight-change count with changes at seeded clock
       phases is not built; it stands in the pending list (weight_phase).
     - none yet
   * - 55
     - The settle bench stepped the sign only, against the mean of a long hold; at ss_cold
       magnitude steps were 3 to 4 LSB off at 2 us.
     - serious
     - The settle bench steps 127, 63, 64, 63, 1, 127, 0 and 127, the sign and the input,
       and reads each 2 us after its edge against an op at the final value, taken by plain
       Newton from the transient's own state near the end of that hold; any fallback op
       stops the bench. The old sweep's references were the transient op's time-zero state
       (code 127), not a second state of the circuit. With the summing degeneration of row 56
       the rows missed at ss_hot and ss_cold (magnitude 11.7 LSB at ss_hot), because the
       regulation amplifier slewed the larger source gates on its standing tail current. The
       regulation amplifier now has an adaptive tail (copies of the pair currents, off near
       balance) and a discharge of the regulated node, with the Miller capacitor at 24 um
       square: settle_magnitude 0.08 to 0.25 LSB and settle_input up to 0.74 LSB over the five
       corners, regulation margin 48.8 deg at ff_hot (doc/attempts/settle_magnitude-2.md and
       regulation_phase_margin-2.md).
     - settle bench, rows settle_magnitude, settle_code and settle_input, every corner
   * - 56
     - The summing copies and the turn-around mirror had 1.1 to 1.8 % gain sigma, against
       0.4 % a sign in all.
     - serious
     - Summing sources and copies W100/L2.5 with matched poly degeneration (res_high_po
       W11.46/L174), turn-around mirror W40/L4. Paths bench with 8 seeds: path A 0.179 and
       0.174 %, path B 0.205 and 0.199 % sigma (tt, ss_cold). The larger gates cost 15 to 17
       deg of regulation margin (47.2 deg at ff_hot) and slow the regulation after large
       code steps (row 55, fixed there). Path A's copy reads 0.241 % at tt and 0.218 % at
       ss_cold in the later runs of this landing, over its 0.2 % (pending). The transfer with
       8 seeds missed before this landing's floor change (2.60 to 4.11 % FS at tt); its figure
       on this design is in the README.
     - paths bench, five sigma rows; xfer with 8 seeds at tt and ss_cold
       (function_corners_mismatch)
   * - 57
     - The trimmed offset moves with temperature (0.100 to 0.175 uA from 27 or -40 C to
       125 C on single seeds).
     - serious
     - Not addressed in this landing; the bench that trims at 27 and -40 C and reads at
       125 C is not built (pending, offset_warmup).
     - none yet
   * - 58
     - The sign-off run needs 273 to 295 CPU-minutes, against 150 for a 2-core machine.
     - serious
     - The dc, cal and settle decks solve on KLU (dc at tt 102 against 154 s, same
       figures), and the settle bench no longer sweeps (30 CPU-s a corner against about 7
       minutes). The new seeded rows add to the run; it stays over 150 (ci_budget in the
       pending list, four recorded attempts).
     - the README's table of runs and CPU time from the CI run
   * - 59
     - The better ladder and conveyor lived on branches only.
     - serious
     - The reworked conveyor is on main. The re-sized ladder unit was tried at W32/L8 and
       over a sweep of sizes and of V_S; every larger unit divides worse than W32/L2 in the
       kit model (doc/attempts/dnl-2.md and dnl-3.md), so main keeps W32/L2, without a floor
       current, and dnl, inl and monotonic stay open. The crossings were not rerun on this
       design; doc/crossings.md predates it.
     - dc bench with seeds in the sign-off run; loop bench at ff_cold_high
   * - 60
     - The noise bench counted the 1 kohm load's own noise (1.29 nA).
     - minor
     - The load resistor is noiseless (noisy=0): 2.586 nA at tt against 2.889 nA with the
       load's noise, which differ by the load's 1.29 nA in quadrature.
     - noise bench
   * - 61
     - The offset rows read the output at 0.8 V only.
     - minor
     - Not addressed in this landing; harmless by the reviewer's figures (45 to 50 nA over
       0.5 to 1.1 V at ss_cold). Pending (offset_output_range).
     - none yet
   * - 62
     - The ladder branch wrote its xschem schematics from Python.
     - minor
     - That branch is gone and nothing of it is on main. Every schematic on main is edited
       in its own text, by hand.
     - none
   * - 63
     - On a fresh clone with an empty HOME, make test stopped at "No module named pytest".
     - minor
     - make test builds build/venv from requirements.txt when it is missing and puts it
       first on PATH for test, main, crossings and ramp_1ms; .ci/run only calls make test.
     - .ci/run on a clean clone with an empty HOME

9 Review of this landing's conveyor, summing and regulation changes
===================================================================

One reviewer, given the specification, the plan and the change (the nine
split-current units of the class-AB stage with M21 at 5.8 times MN, the
degenerated summing mirror and the adaptive regulation amplifier), worked
failing cases through it by reading the netlists and by simulation
(schematic, no mismatch unless named). It did not read in_steer, the
ladders, trim_dac or bias_gen, and did not run paths, halves, cal, dc,
xfer, bw or noise. Rows 64 to 68 are its findings; rows 69 and 70 were
found while its fixes were made. The floor and C2 changes of row 69 came
after the review and were not read by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 64
     - The conveyor's hand-over margin was 44.5 deg at ff_cold and +1.05 uA (53.0 at ff_hot,
       54.6 at ss_hot), against 55. The PMOS path's gain through G is about 17 times the NMOS
       path's, and the pending list still named the old input of +3.5 uA.
     - serious
     - Not fixed. The dip follows the floor point and keeps its depth over the M21 ratio,
       the floor current, C2, the bleed and the G0 replica (doc/attempts/
       conveyor_handover_margin-2.md to -4.md). The row's inputs are 0.1 uA apart around the
       floor point. The fix in view is a minimum-selecting class-AB control.
     - loop bench, conveyor_handover_margin, every corner (pending)
   * - 65
     - Overload fold-back of 4.13 LSB at ss_cold, not on the pending list: the summing
       source runs out near +34 uA while HN carries up to 41.5 uA, so S_A collapses and the
       ladder moves current to D.
     - serious
     - The summing cascodes sit in their own wells at their sources, and the S cascodes and
       their copies are W100. The source's ceiling rose above 41.5 uA at ss_cold; fold-back
       reads 0 LSB at every corner run (doc/attempts/overload_foldback-2.md and -3.md).
     - overload bench, overload_foldback, every corner
   * - 66
     - The regulation loop reads 48.7 deg at code 0 and 49.1 deg at code 1 and -20 uA at
       ff_hot, against the plan's 55 (limit 45); the bench reads code 1 at +20 uA only.
     - moderate
     - Not addressed in this landing; listed as regloop_code0.
     - regloop bench (code 1, +20 uA); code 0 and sign 1 not built
   * - 67
     - The summing sources kept 37 to 43 mV above saturation at ss_cold and +-20 uA, against
       50 mV; VCP's sink XMNBP is in triode, so a longer XMBP1 could not help.
     - moderate
     - Fixed by the change of row 65: 149 to 154 mV at ss_cold. The output cascode XMPAO
       keeps 51 mV at 1.1 V output, against 133 mV before, because YA follows Y_SA down.
     - private op deck at ss_cold (doc/attempts/overload_foldback-3.md); no row yet
   * - 68
     - The quiescent current is 2.89 to 3.23 uA a side, against the 2 uA of the
       specification's block list; I(M22) at rest is 0.19 to 0.29 uA, not the 0.9 uA that
       the G0 replica copies, so R2 bleeds at rest.
     - moderate
     - Recorded as a deviation (quiescent_current in the pending list); the startup row
       (1 to 4 uA) is met. A G0 replica at the new quiescent lowered the hand-over margin
       (doc/attempts/conveyor_handover_margin-3.md).
     - cal bench, startup rows
   * - 69
     - With the reworked conveyor the idle ladder carries the PMOS floor (about 2 uA) at full
       scale, and the ladder's division at a few uA is off by about -2.7 % at code 64: dnl
       1.88 LSB and function_typical 1.54 % FS at tt without mismatch.
     - serious
     - The floor was halved to about 1 uA and C2 raised to 5.0 pF for the gain margin at
       ss_cold (6.42 dB): dnl 0.95 LSB, inl 0.92 LSB and function_typical 1.29 % FS at tt
       (doc/attempts/function_typical-1.md and dnl-4.md). The ladder's own division error
       remains.
     - cal and dc benches at tt; dc with seeds in the sign-off run
   * - 70
     - The nine split units raised the quiescent current to 5.09 uA a side at tt, over the
       startup row's 4 uA.
     - serious
     - M21 at 5.8 times MN (W116, R21 W23.2): 2.95 uA at tt.
     - cal bench, startup and cal_tied_startup

The reviewer also worked five cases that showed no fault: the discharge
device MCS carries at most 0.11 nA at rest (8 seeds at ss_hot), so it does
not move the settled output; the adaptive tail's boost cannot hold itself on
unless its copies err by about 25 % (read, not simulated with seeds); the
conveyor starts from a 10 us supply ramp at ss_cold and ff_hot with no
zero-current state at G, GP or X; settling at ss_hot meets its rows; and
the regulation loop has 67.2 deg at ss_cold.
