==========================
rivclamp plan review
==========================

1 Scope
=======

The plan was reviewed twice before circuit work, by hand calculation and
small numerical solves from the SKY130 model cards. No circuit simulation was
run for either review. Each finding below was worked through the plan, the
plan was corrected, and no limit of the specification was eased. The last
column names the bench or run that covers the finding. A bench named here is
a deck under ``benches/`` and runs in ``signoff run`` at every corner unless
the row says otherwise.

2 First review
==============

The first review found the eleven faults in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 31 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The second stage has its source on VREC, so V_rec reaches GATE with a
       gain near one. Left out of the loop model, it hides a 2 mA crossover
       near 1.6 MHz, where a large R_z puts the pole of node X and leaves 3 to
       22 degrees of phase margin.
     - serious
     - The supply path is taken as the proportional term. R_z is about
       1/g_m2 and C_c is 1 to 2 pF. The loop is broken at GATE with a Tian
       probe so that the supply path stays inside it.
     - loop bench, rows phase_margin and gain_margin at 10 uA, 100 uA and
       2 mA
   * - 2
     - The flat level of V_D/2 plus PTAT with the sidewall-dominated
       pfet_01v8 junction is near 0.65 V. A reference held at 0.57 V drifts
       450 to 550 ppm/C, and a flat 0.65 V with a 4/14 sampler puts V_Lim at
       2.29 V, outside the trim range.
     - serious
     - V_ref is designed at 0.65 V with a sampler ratio near 1/3 (4 of 12
       units) and a trim ratio r near 1.43.
     - drift bench (vref_drift), clamp bench (clamp_tt)
   * - 3
     - The PMOS diode was given junction areas only. Its sidewall term is
       about 330 times the area term, so V_D reads 0.69 V in the schematic
       and 0.49 V extracted, and V_Lim moves by about -0.3 V after layout.
     - serious
     - Every device carries as, ad, ps and pd from its drawn geometry. The
       schematic and extracted V_D are compared before the reference is
       closed.
     - A run of the reference alone at tt, 27 C, fed with 2.0 V through
       1 kOhm (outside CI), gave V_D = 0.472 V and V_ref = 0.774 V with the
       perimeters of the drawn finger, and V_D = 1.07 V with as and ad only,
       where the reference left its operating point (V_ref = 1.42 V,
       22 uA). The schematic against extracted comparison, and vref_drift
       and vlim_trimmed on the extracted core, wait for the drawn core.
   * - 4
     - At ss_cold the sampler carries 1/32 to 1/50 of its typical current.
       Sized for 10 nA at typical, it settles in 0.2 to 0.9 ms, and a fixed
       capacitive divider reads wrong until then at codes away from 8.
     - moderate
     - The stack carries at least 2 nA at ss_cold, the bottom capacitor is
       switched with the trim bits, and bench windows cover the ss_cold time
       constant.
     - trim bench at ss_cold (vlim_trimmed), ripple bench with a 1 ms
       settling window
   * - 5
     - Before the reference conducts on the 20 us ramp, the first stage has
       no tail, X sits near VSS and the second stage drives GATE. At ff_hot
       the shunt draws 13 to 75 uA at V_rec = 1.7 V.
     - serious
     - X is held from the VREC side and GATE is pulled down by a device that
       needs no reference current, both until READY. VREF is no pin.
     - powerup bench (powerup_shunt, vref_settle); slowramp bench
       (slowramp_shunt, slowramp_vref)
   * - 6
     - At idle the first stage is steered hard and C_c stores 1.3 to 1.6 V.
       A 200 uA step from idle then overshoots to 3.0 to 3.8 V while C_c
       unwinds over hundreds of microseconds.
     - serious
     - A one-way clamp referenced to VREC by a replica of the second-stage
       PMOS holds X near the second stage's turn-on at idle.
     - step bench from zero and from 10 uA (overshoot)
   * - 7
     - The L = 0.5 um bin of nfet_g5v0d10v5 has a slope factor near 2.1 and
       g_m of 0.17 mS at 10 uA, which put the 10 uA crossover under the
       integral zero in the first loop model.
     - serious as first planned
     - With finding 1 the 10 uA crossover is near 27 kHz against a 12 kHz
       zero. The shunt length is chosen with the 10 uA margin in view.
     - loop bench at 10 uA
   * - 8
     - No row judged gain margin. A pole pair near 2 to 4 MHz at 2 mA could
       leave 4 to 12 dB while the phase margin reads 85 degrees.
     - serious
     - A gain margin row of at least 10 dB is judged from the same bench.
     - loop bench (gain_margin)
   * - 9
     - The Miller stage slews at I_tail/C_c, about 4 mV/us, so on a 200 uA
       step V_rec heads for V_oc before GATE arrives.
     - stretch
     - An adaptive tail boost acts only while VSAMP is above VREF.
     - step bench (overshoot, a stretch row)
   * - 10
     - The 5 V PMOS mirrors of the PTAT ratios have a mismatch coefficient
       near 12 mV um. At 4 to 10 um2 the untrimmed three-sigma spread of
       V_Lim reaches the trim range.
     - minor
     - Mirror devices have at least 30 um2 of gate.
     - trim bench with 30 samples (vlim_trimmed_mismatch,
       vlim_spread_untrimmed)
   * - 11
     - The headroom table gave the reference 0.9 V, but a 5 V PMOS diode and
       an NMOS need 1.05 to 1.35 V, which matters for the power-up race and
       the 1.2 V end of line regulation.
     - moderate
     - The table is corrected and the hold is released by READY.
     - powerup bench; linereg bench (line_regulation)

3 Second review
===============

The second review added three cases, each kept as a bench of the project's
own.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 31 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A strong field at power-up (V_oc = 5.0 V behind 1.5 kOhm) charges
       1 nF past 4.8 V in about 5 us while READY is still low and GATE is
       held at VSS. Every row passes because the power-up ramp stops at
       2.2 V and the step bench starts with the reference running.
     - serious
     - A coarse clamp that needs no reference turns the shunt on above about
       2.4 V while READY is low and stays off below 1.7 V.
     - surge bench, from V_rec = 0 and from 0.9 V, at every corner
   * - 13
     - When 2 mA of excess current ends, VSAMP is below VREF, the boost is
       off and 20 nA slews C_c at 20 mV/us. The shunt still draws about
       100 uA at 1.65 V and V_rec sags to about 1.55 V.
     - serious
     - A turn-off path discharges GATE while VSAMP is clearly below VREF and
       GATE is still high. It draws nothing at idle.
     - release bench (release_undershoot)
   * - 14
     - At ss_cold V_oc is 2.6 V, so R_s set for 2 mA at 2.0 V delivers much
       less when V_rec is high. A shunt that sinks only 0.7 mA settles at
       2.39 V and clamp_full passes.
     - serious
     - Every bench solves R_s for the measured shunt current and prints no
       figure unless that current is within 1 % of the row's value.
     - clamp, loadreg, ripple, loop, release and trim benches

4 Review of the whole macro
===========================

The review of the landed macro at typical found the first six cases below,
and the restart and slowstart benches found the seventh. Each is answered by
a change in the design and kept as a row, a run or a test.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 31 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The sampler's 13 units at V_GS = 0.15 V held 13,900 um2 of gate,
       three quarters of the macro, and would have made the core several
       times its area budget.
     - serious
     - Eight lvt units of W = 5 um fingers and L = 0.5 um, each in its own
       p-well inside one deep n-well at VREC, with the tap at three of
       eight and a fixed divider on the units' top plates.
     - trim (30 samples), clamp, quiescent and loop benches; area goal of
       the core
   * - 16
     - The surge bench fed each corner's own V_oc, so at ss, -20 C the
       field never passed 2.6 V, while the coarse clamp's level rests on
       PMOS thresholds that are highest there.
     - serious
     - The surge bench runs at the crossing of slow, cold and a 5.0 V field,
       and the case is kept as rows at vdd = 5.0 V.
     - crossing runs; surge_peak_strong, surge_recovery_strong and
       ready_vref_surge_strong
   * - 17
     - READY rose while V_ref was 9 % low in one bench, and a fast rise of
       V_rec by about 1 V reset it.
     - moderate
     - READY is asserted by a timer that restarts on every start-up kick
       and on loss of headroom, and XPK keeps kick with V_rec through a
       fast rise.
     - ready_vref_powerup, ready_vref_slowramp, ready_vref_surge and
       ready_hold
   * - 18
     - A trip of the fast turn-off while the excess persists could start a
       relaxation cycle, and no row looked at the loop under mismatch.
     - moderate
     - The turn-off trips at four times the VREF-side current and cuts the
       second stage off VREC, so a trip cannot start a cycle.
     - limit_cycle_mismatch (ripple bench, 30 samples at typical)
   * - 19
     - When the excess ends, the turn-off comparator grounds GATE while C_c
       drags X low, so the second stage crowbars tens of uA for the rest
       of the dip, and the release row misses after three attempts.
     - serious
     - Not built. The planned fix is an output stage whose pull-down grows
       with the error; this version does not have it.
     - release_undershoot, open with its figures in signoff/pending
   * - 20
     - The loop bench imported the ngspice runner, point parser and servo
       source from the trim bench.
     - minor
     - One module, rivclamp.ngspice, serves every command bench.
     - tests/test_ngspice.py
   * - 21
     - After a short field gap, or on a slow ramp at 70 C, READY latched on
       with the reference dead.
     - serious
     - Kick hold removed; ready_n coupled to VREC.
     - restart and slowstart benches
