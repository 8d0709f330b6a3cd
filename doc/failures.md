# Design failures

Each failure met while designing Ampladd, with its cause and fix. All
figures come from schematic simulations. Those under the three block
headings come from block benches in run folders outside the repository,
which are not kept; they are at tt unless a corner is named, and were not
repeated on this commit. Those under "Whole core" name their runs.

## bias_gen, in_steer, conveyor

- **Mirror error of 30 to 40 %.** Mirrors were drawn as single devices of
  unequal width and length. Cause: the short-channel and narrow-width terms
  of the kit's model do not scale with W/L. Fix: every ratio is built from
  identical unit devices in parallel instances.
- **Fatal model error on a 0.42/20 PMOS.** Cause: no bin of the kit's PMOS
  covers L = 20 um at that width. Fix: two L = 10 um devices in series.
- **BIAS_OK high before the bias settled on fast supply ramps.** Cause: the
  detector's output followed VDD through its pull-up before the reference
  current flowed. Fix: NAND pull-up gated by the bias current and 200 fF
  holding BIAS_OK low.
- **Conveyor self-oscillation near PMOS cut-off.** Cause: the push-pull
  PMOS side lost its gain at large negative inputs and the loop's second
  pole moved in. Fix: 5 pF at X with a 200 kohm bleed, and the class-AB
  split current raised to 10 uA.
- **Input current returned to VCM in the bench.** Cause: the sensor source
  was tied between IIN and VCM, so the signal loaded VCM. Fix: the source
  returns to ground and only the sensor's 1 Mohm goes to VCM, as the port
  table rules (VCM rated for 1 uA).

## ladder_pair, trim_dac

- **DNL 4.7 LSB with W16/L4 units.** Cause: the stacked-device law of the
  model makes a 2M branch differ from two M branches in series. Fix: units
  scanned; W32/L2 gave 0.73 LSB at tt on a block bench that is not kept.
  The committed ladder bench (benches/ladder.sp, ideal half sinks, S and D
  held at V_S) reads 1.00 LSB at tt and 1.83 LSB at ff_hot, so the unit
  does not yet meet 0.8 LSB on its own.
- **V_G dip on each code step.** Cause: the bit drivers charged their gates
  from the V_G rail. Fix: a separate V_OFF rail for the drivers' low level
  and 20 pF on V_G.
- **V_G low at ff_hot.** Cause: driver leakage into the V_G replica. Fix:
  the V_OFF rail above.
- **HN replica error from DIBL.** Fix: replica width 16 to 11 um.
- **V(L) at 24 uA down to 0.446 V at ff_cold.** Fix: replica resistor
  98 to 107 um.
- **Ringing in transient runs.** Seen in block transients of the switched
  ladder and put down to trapezoidal integration. An earlier version of this
  note said that the benches use gear; none does, and every bench runs with
  ngspice's default trapezoidal method. The ringing has not been looked for
  again in the whole-core cal runs, so the cause and a fix are both open.

## sum_mirror, reg_amp, cur_comp

- **Comparator flop flipped at ss_cold.** Cause: a transmission-gate flop
  with weak keepers. Fix: six-NAND edge flop.
- **Comparator threshold -32.5 nA.** Cause: the shunt device's current. Fix:
  MN1 resized.
- **Clamp let CMPI run to a rail.** Fix: an added NMOS diode.
- **IB_COMP out of headroom.** Fix: the switch moved to the other side of
  the source.
- **Offset of 103 nA from the standing currents on S_A and S_B.** Fix: 1 uA
  sinks with larger, matched sources.
- **Sink output resistance 0.9 Mohm.** Fix: longer cascode device on VCN.

## Whole core

- **Every DC point of the whole core needs gmin stepping** (schematic, tt).
  A cold op of the whole core fails plain Newton and falls back to dynamic,
  then true gmin stepping (about 2400 iterations, 2 to 3 s). In a `.dc`
  sweep started that way, every later point falls back too, even a point
  at which nothing changes. Diagnostic decks outside the repository (not
  kept) narrowed it down as follows. Plain Newton from a cold start fails
  on bias_gen alone (its VCM regulator), on the conveyor alone, on
  sum_mirror with the ladders, and on a seven-transistor test loop of the
  kit's devices (a five-transistor OTA driving a PMOS pass device into a
  12 uA load, 500 iterations allowed); the same OTA as a follower
  converges in 12 iterations. In that loop a 1 to 10 Mohm resistor from the
  OTA output to either rail makes Newton converge in 13 to 81 iterations,
  but in the conveyor and the whole core such resistors work or fail
  without pattern (one at the conveyor's PD node converges, the same at
  every node does not), and 1 Mohm to 100 kohm at every amplifier output
  of the core still fails. Parking the nodes that float in normal mode
  (CMPI and the comparator latch, the trim stack nodes, the park
  amplifier's PD, PT and PG, bias_ok's KN and KS, VCNC) with 1 Mohm did not
  change the count. Options that did not help: itl1 up to 5000, reltol
  1e-3, abstol, vntol, rshunt 1e7 to 1e9, KLU, pivtol, gminfactor,
  gminsteps, noopiter. Plain Newton from a cold start is therefore not
  reached (signoff/pending, dc_root_cause). Fix, in the bench: a `.dc`
  sweep whose first point starts from a .nodeset of a converged op runs
  from point to point with no gmin stepping, about 22 iterations a point,
  and gives the same output as gmin-stepped ops within 0.2 pA. The dc
  bench now writes the op of each sign and input out whole and gives it
  back as the nodeset of that sweep, leaving out the nets that follow the
  code, the sign and the trim. A nodeset taken at another trim makes the
  +10 uA sweep fall back at every point, so the +10 uA ops are taken again
  with the kept trims. Every code is simulated, and no code is built from
  bit weights any more. A point still costs about 0.4 s at tt, because each
  of its iterations evaluates every device.
- **BIAS_OK never rises at 1.62 V with slow NMOS and fast PMOS devices
  at -40 C** (schematic, copies of the supply bench's deck on the kit's sf
  models, /tmp/runs/r18, not kept; sf is not a corner of the
  specification). On a rise to 1.80 V the detector releases at 1.646 V
  with typical resistors and capacitors. Cause: the release is the sense
  diode XMDA's Vsg plus the drop on RD at the threshold current, and at
  release that Vsg reads 1.506 V at sf against 1.455 V at ss_cold; why
  the narrow W0.42/L4 PMOS sits higher at sf than at ss was not
  separated. Fix: none yet; the README states the case, and it stays in
  signoff/pending (supply_release_sf_cold).
- **The calibration logic ran two states per clock in the cal bench**
  (schematic, tt, build/signoff/ampladd.sim.cal): the trim search kept bit 3
  on a stale decision and left 0.75 uA at code 127. Cause: the logic's input
  bridge had a band between in_low = 0.7 V and in_high = 1.0 V and passed an
  unknown level on each clock edge; Icarus takes 0->X and X->1 as two rising
  edges. In a digital-only deck the 5 ns edge fell between two time points
  and the fault did not show. Fix: one threshold at half the supply.
- **DNL -0.99 LSB at codes 32 and 96, -0.8 LSB at 16, 48, 80, 112**
  (dc bench, tt, schematic, whole core). The committed ladder bench gives
  1.00 LSB at tt on the ladder alone, with the steps 31 to 32 and 95 to 96
  at -0.002 LSB, so most of the error is in the ladder itself and not in
  the conveyor that drives it. Cause, found on a copy of the ladder with
  ideal V_G, S and D, which gives the bench's DNL exactly at all five
  corners: in the kit's model a saturated unit (the legs' S/D ends) carries
  0.92 to 1.17 times the current that the same unit predicts in its linear
  region (the series devices), across the 64:1 range of leg currents, and
  more so hot, so the 1:2 division fails at the carries; longer L made it
  worse. A ladder whose legs are three units on V_G and one switch unit
  (so that the saturated part is a quarter of a leg) met ladder_dnl at
  0.24 to 0.50 LSB, and the whole core's DNL at tt fell to 0.24 LSB. Its
  larger gate load at the quiescent half current made the whole circuit
  slow (bandwidth at code 127 0.8 MHz at tt, 9 of 32 weight windows wrong,
  function_typical 1.93 % FS), so it is kept off the design until both
  ladders carry a floor current (design review, row 25). Still open.
- **Weight changes after calibration are lost at some corners** (cal bench,
  schematic; CI run of commit e365310 and signoff sim --corner
  ss_cold,ff_hot). error_pct_fs reads 127.6 % FS at ss_cold and 24.6 % FS
  at ff_hot in the base runs, and 24.7 % FS at tt when the input is held at
  -20 uA through calibration. At ss_cold the sign bit keeps its old value
  over the step from -127 to +64; at tt in the held-input run D5 stays high
  over the same step. ss_hot, ff_cold and the other tt runs are right. No
  row read error_pct_fs away from the tt base run before, so the loss did
  not show. Cause, in ngspice's d_cosim: an output that the logic produces
  more than the model's delay (1 ns by default) before the end of a time
  step is held back for a later step; when ngspice then backs that step up,
  the held output is withdrawn on its side but counted as sent on the
  Icarus side, and is never sent again. The logic itself computed every
  code right (doc/attempts/cal_weight_changes.md). Fix: d_cosim's delay is
  50 ns, above the bench's largest time step, so that path is never taken;
  every logic output comes 49 ns later. The cal bench now changes the
  weight in 32 windows after calibration and counts the windows whose code
  or output is wrong (row cal_weight_changes): 0 at tt, ss_cold and ff_hot.
- **An abrupt RST_N edge voided the chained cal run** (cal bench, schematic,
  tt, first chained run). ngspice reported a time reversal in Icarus's VPI
  shim at the first reset pulse, and signoff refused the run. Cause: RST_N
  was a behavioural level that jumped within one time step, so the logic
  saw an input event at a time ngspice later backed up past. Fix: RST_N now
  comes through a bridge with 5 ns edges, as the pins do.
- **Trapezoidal integration misread the stacked-leg ladder's currents**
  (design review, row 35; ladder bench copies outside the repository,
  ff_hot). After the code step 63 to 64 the output sat 3.7 to 5.9 LSB low
  for 20 us with the default method, while gear gave the DC value within
  2.4 nA after 0.5 us and the node voltages agreed within 0.5 mV. The
  stacked ladder is not in the design; it must come with method=gear.
- **The regulation loops gave no phase margin** (regloop bench, schematic,
  tt). Opened at the gate of their PMOS source, both loops' gain started at
  0 deg, fell to about -60 deg and rose to about +190 deg before it crossed
  one at 4 to 22 MHz. Cause: the break did not carry every feedback path.
  reg_amp's Miller RC runs from its output to the regulated node, which is
  also its FB input, so with the gate opened the path from the output
  through the RC back to FB stayed closed around the break. Fix: each loop
  is opened at the FB pin of its reg_amp, where every path passes, and all
  four loops (S_A, S_B, D_A, D_B) are probed. The method was first checked
  on a two-pole loop with a known margin (tests/test_tian_probe.py: 65.53
  against 65.54 deg in closed form). Since then the bench reads 77.3 deg at
  tt (S_B, code 127, +20 uA), 94.2 at ss_cold and 64.6 at ff_hot (signoff
  sim at each corner, and the CI run of commit c91e253), each loop
  starting at 0 deg with 95 to 108 dB of DC gain. scripts/measure.py
  refuses a loop whose phase does not start near 0 deg.
- **The regulation loops rang at 12 to 22 MHz with fast devices and high
  passives** (make crossings, doc/crossings.md, ff_cold_high: -9.4 deg, and
  an output ripple up to 87 nA in the cal run). Cause: above reg_amp's RZ/CC
  zero the loop gain levels off at about gm(M1) RZ, which was near 0.73 with
  RZ at 100 kohm, so the loop crossed unity again at 14 to 23 MHz. The
  10-points-a-decade grid of the regloop bench read that crossing 15 deg too
  kindly. Fix: RZ 110 to 44 um (about 40 kohm), the shelf 10 dB below unity
  at every corner and crossing; regulation margin 54.7 deg worst (ff_hot) at
  the five corners in the CI run of commit 6fcfd39, and 55.3 deg or more at
  the nine crossings and an output ripple below 1 nA in the cal run at
  ff_cold_high (signoff sim with crossings/ampladd_crossings.toml on the
  commit of the fix, schematic). The bench reads 40 points a decade and refuses a
  crossing whose neighbouring points differ by more than 30 deg. A larger CC
  (25 um) gave phase back but made settle_input miss at ss_hot (0.90 LSB),
  so CC stays at 22 um. doc/crossings.md was made before this fix.
- **The conveyor loop was read from a loop gain that started at -180 deg**
  (loop bench, schematic, tt). Opened at xconv's SENSE pin, the loop gain
  at 1 mHz was -3.7e4 at -20 uA and -1.4e4 at zero input, and its phase
  rose from -180 to -90 deg by 1 kHz, yet the bench reported 86 to 102 deg.
  Cause: a second return path stayed closed around the break. The pin
  reaches VCM through the sensor's 1 Mohm, and VCM is the OTA's other input,
  so X, IIN, the 1 Mohm, VCM (98 ohm from bias_gen), XM12, GN and XMN form a
  positive loop of about 1e-4 of the main one. With the main loop opened its
  gain is 0.9 to 3.8, which puts a right-half-plane pole in the opened
  circuit. Fix: the loop is opened at in_steer's X pin, where both return
  paths pass; the loop gain now starts real and positive (9.1e3 to 3.9e4 at
  tt), and scripts/measure.py refuses a loop that does not. Margins after
  the fix: 86.3 to 102.1 deg at tt, 80.8 deg worst (ff_hot, -20 uA).
- **Conveyor margin dips where the PMOS side turns off** (loop bench,
  schematic, whole core, CI run of commit c91e253). At +3.5 uA the conveyor
  loop reads 52.1 deg at ff_hot and 54.5 deg at ff_cold, against 80 to 107
  deg at 0 and +-20 uA. Cause: the class-AB control is feed-forward; near
  the hand-over its PMOS path has about 9.9 times the NMOS path's gain
  (hand analysis) while the poles at G and GP fall with the current in
  XM22. Found by the reviewer's reading of the class-AB control
  (doc/design_review.rst, row 17), which saw a 0.5 dB gain margin and, with
  mismatch, an oscillation in a conveyor-only bench. Fix: none yet; the row
  conveyor_handover_margin reads it and stands in signoff/pending.
- **Half copies lose 0.7 to 1.3 % FS of gain** (halves bench, schematic, CI
  run of commit c91e253; 1.33 % FS at ff_hot against the project's 0.5).
  At tt and -20 uA the HP copy gives 20.39 uA for 20.61 uA in the
  push-pull PMOS, and at +20 uA HN gives 19.885 for 20.000 uA. Cause: not
  proven; the copies' drains sit at 0.26 V under the ladder load while X
  sits at 0.29 V, so they are not drain-matched. Fix: none yet
  (signoff/pending, halves_gain).
- **D off S moves the ladder INL 2 to 3 times the budget** (ladder bench,
  schematic, CI run of commit c91e253; 0.106 to 0.157 LSB for 20 mV,
  against the plan's 0.05). Cause: not found; the legs' output conductance
  at their S/D ends, which the budget assumed small, is the suspect. Fix:
  none yet (signoff/pending, ladder_d_offset).
- **A false operating point in the halves bench at ff_hot** (schematic,
  run folders outside the repository, not kept). A .dc sweep of the input
  landed at -20 uA on a solution with X at -0.40 V and VCM at -0.16 V,
  while the points at -19.75 and -20.25 uA were normal; every point fell
  back to gmin stepping. Fix, in the bench: the input is stepped in a
  transient and read at the end of each step; at tt the transient agrees
  with the .dc to 0.0005 % FS.
- **Cal runs timed out at 15 min** (signoff sim cal at four corners with 20
  runs sharing 8 cores, build/signoff/pre.cal.*). Cause: a cal run takes
  about 8 min on a core of its own. Fix: the cal bench's limit is 30 min;
  in the CI run (8 runs at a time) every cal run finished.
- **The rout bench took about 15 min a run at 20 mV steps** (schematic, tt,
  build/signoff/ampladd.sim.rout). Cause: every DC point of the whole core
  is found by gmin stepping (above). Fix: 50 mV steps, 13 points a sweep;
  the CI run read 2.63 to 3.99 Mohm over the five corners. Later fix: the
  rout and xfer benches are command benches (scripts/start_bench.py) that
  take an op of each sign and input first and start each sweep from its
  nodeset, like the dc bench. rout at tt then ran its four sweeps with no
  gmin stepping (38.6 CPU-s, 3.34 Mohm against 3.40 from gmin-stepped
  points); xfer still falls back at the 0 to +10 uA step of each code, where
  the PMOS side of the class-AB stage hands over, and read the same
  figures as before (1.1104 and 0.94022 % FS at tt).
- **A code step of the dc sweep costs about 22 Newton iterations**
  (schematic, tt, decks outside the repository). Against 1 iteration a
  point when nothing changes. Stepping the code in half steps (the pins
  that change moved half-way first) doubled the iterations (755 against
  400 for 16 codes), a Gray-code order gave 430, and device bypass kept
  400; timings taken on this shared machine varied by a factor of 2 or more
  between runs of one deck, so the comparison is made on ngspice's
  iteration count. The dc bench keeps whole steps from 127 down.
- **The dc bench's +10 uA sweeps fell back to gmin stepping at every
  point** (dc bench at tt on the stacked ladder with its floor, schematic,
  an integration of that branch outside main). Cause: each held-trim sweep
  took an op with the trim still cleared before it set the kept trim, so
  the op did not converge from the kept trim's nodeset, and a sweep after
  an op that needed gmin stepping falls back at every point. Fix: the held
  trim is set before any op; the sweep's first point then converges from
  its nodeset. Main's ladder gave the same figures with no fallback (dc at
  tt, build/signoff/dc_main). With the floored ladder 25 to 37 points of
  the low codes still fall back (design review, row 50).
- **The reworked conveyor raised function_typical to 1.55 % FS** (cal bench,
  tt, schematic, main with the conveyor merged, build/signoff/cal_conv),
  against 1.5 (1.09 before). Cause not separated: the conveyor's reviewer found
  the worst transfer points at codes +-64 and +-20 uA, where the present
  ladder's carry error sits, and the tied, held and restart segments of the
  same run read 0.13 to 0.24 % FS. Fix: the merge was reverted; with the stacked
  ladder of design review section 7 the same bench read 0.33 % FS (an
  integration of both branches outside main), so the conveyor waits for it.
- **A longer ladder unit divided worse** (ladder bench, tt, ss_cold and
  ff_hot, /tmp/runs/main/ladder1). W32/L8 units raised ladder_dnl from 1.00
  to 3.25 LSB at tt and from 1.83 to 4.16 at ff_hot, with the error at
  every eighth code. Cause: the division error of the kit model grows away
  from the W32/L2 unit at both higher and lower inversion levels, and does
  not fall with a longer channel (doc/attempts/dnl-3.md). Fix: none found;
  the W32/L2 unit stays.
- **The conveyor latched after a negative overload** (overload bench, tt,
  before the fix). Cause: the PMOS side of the class-AB stage topped out at
  about 30 uA, the pin fell below -0.45 V, in_steer's off switches at the
  pin dragged VCM and CNB down, and the PMOS drive cascodes turned off, a
  second stable state. Fix: nine 2 uA split-current units, which lift the
  PMOS side's ceiling to 43 uA or more at every corner.
- **Gain margin 5.65 dB at ff_cold_high after the split current was
  raised.** Cause: the higher quiescent current lifts the PMOS path's
  peaking near 10 to 20 MHz. Fix: C2 at X from 2.2 to 3.9 pF.
- **A first sizing of the split current broke the unit rule.** Cause: the
  existing units were widened to W12.8 and W14.4 instead of adding units.
  Fix: nine identical W8/L2 units.
- **The settle bench's references were the circuit at time zero.** Cause:
  where gmin and source stepping fail, ngspice's transient op ramps the
  sources along their pwl waves and ignores `alter ... dc`, so the sweep's
  "op" at codes 0, 2, 3 and others was the state at code 127 (19.5 uA at
  code 0, read as 254 LSB). Fix: each reference is an op taken by plain
  Newton from the transient's own state near the end of that hold, and
  any fallback stops the bench.
- **A 1 uA sanity window rejected a correct reference under mismatch.**
  Cause: mismatch alone moved the -20 uA value to -20.995 uA at tt, seed 8.
  Fix: a 2.5 uA window.
- **A schematic checked out for a comparison was not simulated.** Cause:
  signoff sim reads build/xschem/*.spice, not the .sch. Fix: make netlists
  after every schematic change.
- **5 kohm of degeneration alone did not bring the summing copies under
  0.2 % sigma** (paths bench, 8 seeds, 0.25 to 0.30 %). Cause: at gm/Id
  near 14, gm R near 1.9 only halves the threshold part of the gain error.
  Fix: 2.8 times the gate area at the same W/L and resistors of four times
  the area.
- **Four times the summing gate area broke the regulation loop** (regloop,
  40.2 deg at ff_hot). Cause: the larger gates load the regulation
  amplifier's output. Fix: 2.8 times the area (47.2 deg at ff_hot).
- **reltol 1e-4 was too loose for 0.2 % gain figures.** Cause: up to 14 nA
  of current-balance error at the copy drains moved single seeds by up to
  0.07 %. Fix: reltol 1e-6 in the paths bench.
- **The degenerated summing sources slow the settling after large code
  steps** (settle bench, ss_hot 1.77 LSB and ss_cold 1.25 LSB for the
  magnitude steps). Cause: at 0 or 1 to 127, S_A falls from 0.97 to about
  0.57 V and the regulation amplifier slews G_SA across 0.40 V. Fix: an
  adaptive tail in the regulation amplifier and a discharge of the
  regulated node (0.25 LSB at ss_hot).
- **function_typical rose to 1.546 % FS with the reworked conveyor and the
  degenerated summing mirror** (cal bench, tt, /tmp/runs/main/cal1). Cause:
  the ladder's carry at code 64 (10.309 uA at +20 uA for 10.000). The idle
  ladder carries the conveyor's PMOS floor (about 2 uA) at full scale, and
  the ladder's division at a few uA is off by about -2.7 % at code 64,
  which the output takes with the loaded ladder's +2.6 %. Fix: a floor of
  about 1 uA (1.29 % FS at tt), with C2 at 5.0 pF for the gain margin.
- **The nine split units raised the conveyor's quiescent current to
  5.09 uA a side** (startup row, 4 uA at most). Cause: M21 still took
  3.3 times the NMOS current from G, so the larger split current had to be
  balanced by more current on both sides. Fix: M21 at 5.8 times MN.
- **A weight-change window missed after a large code step** (cal bench,
  tt, code 0 read 0.42 uA). Cause: the slow summing regulation after the
  degeneration. Fix: the adaptive regulation tail; 0 windows at tt.
- **The adaptive tail with quarter-size copies left the boost on at
  rest.** Cause: the narrow dead-zone sink did not hold its ratio, and the
  settled output moved by 0.7 uA. Fix: full-size copies.
- **The hand-over margin's inputs missed its dip.** Cause: the dip is about
  0.1 uA wide and the inputs were 0.5 uA apart, and it moves with the floor
  point. Fix: inputs 0.1 uA apart around the floor point.
- **The summing sources ran out of headroom in overload at ss_cold.**
  Cause: the cascodes on VDD bulk carried about 1.2 V of Vsg, which left the
  sources 77 mV of Vds at +38 uA. Fix: cascodes in their own wells and the
  S cascodes and copies at W100.
- **A dc sweep with 2 uA steps at -24 uA found the state with the pin at
  -0.54 V** (private deck, ss_cold). Cause: the large step left Newton's
  basin; the same sweep in 0.5 uA steps stays in range, and the state left
  at -22 uA. Fix: none needed in the design; benches step the input in
  small steps or by transient.
- **A nested dc sweep of code and input fell back to gmin stepping.**
  Cause: each outer step changes the code and the input at once. Fix: the
  dc bench keeps its separate sweeps (doc/attempts/ci_budget-5.md).
- **The first CI run of this design stopped at five dc runs at ff_cold.**
  Cause: their sweeps fall back to gmin stepping from the sweeps' own
  nodesets and ran past the bench's 20-minute limit. Fix: a 60-minute
  limit; the cause of the fallback is open (dc_ff_cold_convergence).
- **The CI run of 72e8861 ended SIGNOFF FAIL on nine pending rows.** Cause:
  rows listed before the run, because their circuits had changed, were met,
  and a pending row with nothing failing under it fails. Fix: the rows were
  removed (ddb50fa).
- **The gain margin row read the old inputs only.** Cause: its input list
  was not moved with the hand-over row's, so the loop bench printed margins
  at inputs that no row read. Fix: both rows read the union of the inputs.

