* regloop: regulation loops of sum_mirror by Tian's method
* ---------------------------------------------------------------------------
* regloop.sp   Phase margin of the S_A, S_B, D_A and D_B regulation loops
* ---------------------------------------------------------------------------
* Each loop is opened at the FB pin of its reg_amp, the one place that every
* feedback path of the loop passes (build/bench/regloop_core.spice). The
* probe source runs from the regulated node to the FB pin and the test
* current goes into the FB pin. A probe at AC 0 is a 0 V source, so the three
* loops not being read stay closed. The sweeps start at 1 mHz, well below the
* dominant pole, so that the phase is read from DC. Every unity crossing is
* read, and the sweeps take 40 points a decade because a loop that rises
* back to unity above the first crossing does so on a resonance, where 10
* points a decade misread the margin by 15 deg.
.include build/bench/regloop_core.spice
.include benches/parts.spice

xcore VDD 0 IIN VCM IREF IOUT CLK CAL SGN D6 D5 D4 D3 D2 D1 D0
+ TS T3 T2 T1 T0 HS CMPO BIAS_OK
+ sa sab sb sbb da dab db dbb core_regloop

* Tian probes
vprsa sab sa dc 0 ac 0
iprsa 0 sab dc 0 ac 0
vprsb sbb sb dc 0 ac 0
iprsb 0 sbb dc 0 ac 0
vprda dab da dc 0 ac 0
iprda 0 dab dc 0 ac 0
vprdb dbb db dc 0 ac 0
iprdb 0 dbb dc 0 ac 0

* specified load
rload IOUT nload 1k
cload IOUT nload 2p
vload nload 0 dc 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 1 127
  foreach input 0 20
    alter vcode dc = $code
    alter isens dc = {$input}u
    foreach node sa sb da db

      * voltage run
      * The previous plot is dropped before each sweep, so that a sweep that
      * fails leaves nothing to write and its table goes missing.
      alter vpr$node ac = 1
      destroy all
      ac dec 40 1m 1g
      let va_re = real(v($node))
      let va_im = imag(v($node))
      let vb_re = real(v({$node}b))
      let vb_im = imag(v({$node}b))
      wrdata regloop_v_{$node}_{$code}_{$input}.txt va_re va_im vb_re vb_im
      alter vpr$node ac = 0

      * current run
      alter ipr$node ac = 1
      destroy all
      ac dec 40 1m 1g
      let ip_re = real(i(vpr$node))
      let ip_im = imag(i(vpr$node))
      wrdata regloop_i_{$node}_{$code}_{$input}.txt ip_re ip_im
      alter ipr$node ac = 0
    end
  end
end
.endc
.end
