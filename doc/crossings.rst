==============
Crossing runs
==============

The macro is signed off at tt, ss_cold and ff_hot. The specification's
ranges also allow the crossings below, where process, field, temperature and
passives meet at other ends. The shortest bench of each block was run once at
each crossing, outside CI, from crossings/crossings.toml, which includes the
macro's configuration and adds these corners. Every run simulates the
extracted core (the netlist of ``make extracted``) with the schematic
amplifier and shunt.

1 Corners
=========

The crossings are listed in the table below. The field is the rectifier
bench model's open-circuit voltage.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Field (V)
     - Temperature (C)
     - Passives
   * - ss_cold_strong
     - ss
     - 5.0
     - -20
     - high
   * - ff_hot_weak
     - ff
     - 2.6
     - 70
     - low
   * - ss_hot
     - ss
     - 2.6
     - 70
     - high
   * - ff_cold_strong
     - ff
     - 5.0
     - -20
     - low
   * - tt_passives_high
     - tt
     - 3.0
     - 27
     - high
   * - tt_passives_low
     - tt
     - 3.0
     - 27
     - low
   * - ss_cold_passives_low
     - ss
     - 2.6
     - -20
     - low
   * - ff_hot_passives_high
     - ff
     - 5.0
     - 70
     - high
   * - tt_hot (slowstart bench only)
     - tt
     - 3.0
     - 70
     - typical

2 Figures
=========

All figures below come from one run of the commands of ``make crossings``
on the sources of commit e13d41c (``signoff sim crossings/crossings.toml
BENCH --corner CROSSING`` for each bench and crossing, six at a time, each
with its own output folder). The tables were written by crossings/table.py
from the logs of that run. Where a bench gives two values, they are the starts from
V_rec = 0 and from 0.9 V. The surge bench at each crossing also ran the rows
at a 5.0 V field, which are not repeated here.

2.1 Reference start-up
----------------------

The power-up bench ramps the source to 2.2 V in 20 us. Its rows are
vref_settle (at most 200 us), ready_vref_powerup (at most 2 %) and
powerup_shunt (at most 5 uA).

.. list-table::
   :header-rows: 1

   * - Crossing
     - vref_settle (us)
     - READY (us)
     - V_ref error at READY (%)
     - shunt below 1.7 V (uA)
   * - ss_cold_strong
     - 108.5
     - 285.8
     - 0.26
     - 0.38
   * - ff_hot_weak
     - 138.8
     - 136.8
     - 0.06
     - 0.67
   * - ss_hot
     - 569.0
     - 555.1
     - 1.47
     - 566.62
   * - ff_cold_strong
     - 36.5
     - 79.5
     - 0.62
     - 0.60
   * - tt_passives_high
     - 66.4
     - 238.7
     - 0.20
     - 0.24
   * - tt_passives_low
     - 133.1
     - 190.1
     - 0.28
     - 0.34
   * - ss_cold_passives_low
     - 230.5
     - 224.6
     - 1.40
     - 0.47
   * - ff_hot_passives_high
     - 171.6
     - 168.9
     - 0.04
     - 0.73

2.2 Sampler and core
--------------------

The clamp bench reads V_Lim at code 8 with 100 uA of excess current, and
V_rec at 2 mA. clamp_full allows 1.70 to 2.40 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - V_Lim at 100 uA (V)
     - V_rec at 2 mA (V)
   * - ss_cold_strong
     - 1.9354
     - 1.9351
   * - ff_hot_weak
     - 2.0486
     - 2.0487
   * - ss_hot
     - 1.8575
     - 1.9196
   * - ff_cold_strong
     - 2.0745
     - 2.0746
   * - tt_passives_high
     - 1.9999
     - 2.0000
   * - tt_passives_low
     - 1.9997
     - 2.0000
   * - ss_cold_passives_low
     - 1.9359
     - 1.9348
   * - ff_hot_passives_high
     - 2.0486
     - 2.0487

2.3 Amplifier
-------------

The loop bench breaks the loop at GATE and gives the least margin of the
three excess currents (10 uA, 100 uA and 2 mA). The limits are 45 deg and
10 dB.

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase margin (deg)
     - gain margin (dB)
   * - ss_cold_strong
     - 67.5
     - 55.3
   * - ff_hot_weak
     - 76.7
     - 50.0
   * - ss_hot
     - loop bench failed: 10ua: the operating point has vrec = 1.9029 V, the settled transient 1.8936 V
     - 
   * - ff_cold_strong
     - 48.9
     - 40.0
   * - tt_passives_high
     - 86.9
     - 53.5
   * - tt_passives_low
     - 84.6
     - 52.8
   * - ss_cold_passives_low
     - 79.0
     - 54.5
   * - ff_hot_passives_high
     - 73.6
     - 50.7

2.4 Coarse clamp and hold
-------------------------

The surge bench brings a field of the crossing's voltage, behind a source
resistance set for 2 mA at 2.0 V, from V_rec = 0 and from 0.9 V. surge_peak
allows 3.0 V, surge_recovery 1.90 to 2.10 V at 300 us, and ready_vref_surge
2 %.

.. list-table::
   :header-rows: 1

   * - Crossing
     - peak (V)
     - V_rec at 300 us (V)
     - READY (us)
     - V_ref error at READY (%)
   * - ss_cold_strong
     - 2.734
     - 1.945 to 2.014
     - 212.8 to 246.7
     - 5.38
   * - ff_hot_weak
     - 2.481
     - 2.049
     - 134.0 to 134.1
     - 0.75
   * - ss_hot
     - 2.546
     - 2.546 to 2.546
     - 470.7 to 489.1
     - 5.02
   * - ff_cold_strong
     - 2.696
     - 2.075
     - 78.4 to 80.0
     - 0.39
   * - tt_passives_high
     - 2.567
     - 1.968 to 1.972
     - 212.6 to 222.6
     - 1.02
   * - tt_passives_low
     - 2.664
     - 1.978 to 1.980
     - 167.1 to 173.5
     - 1.02
   * - ss_cold_passives_low
     - 2.590
     - 1.932 to 2.004
     - 185.0 to 201.5
     - 5.94
   * - ff_hot_passives_high
     - 2.466
     - 2.048 to 2.048
     - 166.4 to 166.5
     - 0.39

2.5 Slow start
--------------

The slowstart bench alone runs at tt_hot, for the slow ramps at the hot end
with typical transistors. It ramps the source from 0 to 2.2 V behind 10 kOhm in 10 ms
and in 30 ms, and slowstart_shunt allows 5 uA below 1.7 V. Each cell gives
the 10 ms and the 30 ms ramp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - shunt below 1.7 V (uA)
     - V_rec at READY (V)
     - V_rec at the end (V)
   * - tt_hot
     - 0.0023 to 0.0053
     - 1.214 to 1.292
     - 1.9783 to 1.9783

3 Misses
========

The blocks work at every crossing but the slow, hot one. The rows missed
are listed below with their causes, and each stands in signoff/pending.

* At ss_hot the reference's loop current falls to 0.33 nA, 6.7 times below
  tt, and every bias of the macro follows it (Design failures, 1.8). READY
  rises at 555 us on the power-up ramp, so vref_settle reads 569 us. When
  the hold is released the slow amplifier lets the shunt pull V_rec far
  below the limit with hundreds of microamps in it, so powerup_shunt reads
  567 uA. In the clamp bench of commit 96b41a4 that dip reached 1.57 V, and
  the window finds V_rec still recovering from it (1.858 V here),
  the loop bench stops because its operating point and its settled
  transient differ by 9 mV at 10 uA, and the surge bench has no READY
  within 300 us. A reference whose current does not fall at ss, 70 C is
  needed; three attempts are recorded in Design failures, 1.8.
* At ss_cold_strong and ss_cold_passives_low ready_vref_surge misses from
  the start from 0.9 V (5.38 % and 5.94 %, and 6.28 % under a 5.0 V field
  at ss_cold_passives_low), and from V_rec = 0 under that field (2.74 %). The step of the field
  lifts VREF well above its settled value, and it decays through nanoamps
  (Design failures, 1.9).
  Under a 5.0 V field at ss_cold_passives_low V_rec is 1.891 V at 300 us,
  9 mV under surge_recovery. The 0.9 V start also misses at the signed-off
  ss_cold corner.
* At ss_cold_passives_low vref_settle reads 230.5 us. READY rises at
  225 us there, and the amplifier's kick on VREF when the hold is released takes
  V_ref out of the 1 % band once more. Five changes were run in the power-up
  bench at that crossing, on Magic's netlist of the core with devices edited
  by hand (commit d4821b0, before the READY repair of Design failures 1.10,
  one run each). The base netlist gave 223.1 us.
  The VREF cascode of Design failures 1.8 gave 348.4 us, the doubled master
  247.7 us, the core's MIM capacitor from VREF to VSS at 27 by 27 um in
  place of 19 by 19 um 280.4 us, and at 13 by 13 um 217.4 us. The last with
  the READY timer's MIM capacitor at 18 by 18 um in place of 20 by 20 um
  gave 185.3 us and met the row there, but at the signed-off ss_cold corner
  it pulled vref_settle from 109 to 227 us, ready_vref_slowramp to 2.47 %
  and ready_vref_surge from 0.9 V to 6.71 %, so it was not kept. The row
  needs the faster VREF branch of Design failures 1.9.
* The phase margin at ff_cold_strong is 48.9 deg, met with 3.9 deg to
  spare, after C_c was raised to 1.5 pF (Design failures, 3.10).
