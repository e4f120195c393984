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

2 Figures
=========

All figures below come from one ``make crossings`` run of commit 96b41a4
(``signoff sim crossings/crossings.toml BENCH --corner CROSSING`` for each
bench and crossing). The tables were written by crossings/table.py from the
logs of that run. Where a bench gives two values, they are the starts from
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
     - 108.9
     - 353.2
     - 0.33
     - 0.20
   * - ff_hot_weak
     - 172.0
     - 169.2
     - 0.13
     - 0.80
   * - ss_hot
     - 700.6
     - 686.6
     - 1.62
     - 572.34
   * - ff_cold_strong
     - 36.4
     - 95.8
     - 0.62
     - 0.31
   * - tt_passives_high
     - 66.6
     - 296.4
     - 0.38
     - 0.25
   * - tt_passives_low
     - 131.3
     - 237.4
     - 0.30
     - 0.33
   * - ss_cold_passives_low
     - 312.0
     - 279.0
     - 0.29
     - 0.29
   * - ff_hot_passives_high
     - 211.4
     - 208.6
     - 0.02
     - 0.81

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
     - 1.9351
     - 1.9350
   * - ff_hot_weak
     - 2.0485
     - 2.0487
   * - ss_hot
     - 1.8315
     - 1.9152
   * - ff_cold_strong
     - 2.0745
     - 2.0746
   * - tt_passives_high
     - 1.9995
     - 1.9999
   * - tt_passives_low
     - 1.9999
     - 1.9999
   * - ss_cold_passives_low
     - 1.9356
     - 1.9349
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
     - 76.8
     - 50.0
   * - ss_hot
     - loop bench failed: 10ua: the operating point has vrec = 1.9029 V, the settled transient 1.8876 V
     - 
   * - ff_cold_strong
     - 48.9
     - 40.0
   * - tt_passives_high
     - 87.0
     - 53.5
   * - tt_passives_low
     - 84.7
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
     - 2.735
     - 2.058 to 2.213
     - 268.5 to 305.6
     - 4.11
   * - ff_hot_weak
     - 2.481
     - 2.048 to 2.048
     - 164.1 to 164.9
     - 0.70
   * - ss_hot
     - 2.546
     - 2.546 to 2.546
     - 586.0 to 607.7
     - 4.90
   * - ff_cold_strong
     - 2.694
     - 2.074
     - 93.6 to 95.2
     - 0.41
   * - tt_passives_high
     - 2.570
     - 1.975 to 1.981
     - 266.1 to 275.9
     - 1.17
   * - tt_passives_low
     - 2.664
     - 1.955 to 1.958
     - 210.3 to 217.4
     - 1.31
   * - ss_cold_passives_low
     - 2.590
     - 1.950 to 1.997
     - 231.6 to 250.6
     - 4.60
   * - ff_hot_passives_high
     - 2.462
     - 2.044 to 2.044
     - 203.2 to 203.9
     - 0.69

3 Misses
========

The blocks work at every crossing but the slow, hot one. The rows missed
are listed below with their causes, and each stands in signoff/pending.

* At ss_hot the reference's loop current falls to 0.33 nA, 6.7 times below
  tt, and every bias of the macro follows it (Design failures, 1.8). READY
  rises at 687 us on the power-up ramp, so vref_settle reads 701 us. When
  the hold is released the slow amplifier lets the shunt pull V_rec to about
  1.6 V with hundreds of microamps in it, so powerup_shunt reads 572 uA. The
  clamp bench's window finds V_rec still recovering from that dip at 1.83 V,
  the loop bench stops because its operating point and its settled
  transient differ by 15 mV at 10 uA, and the surge bench has no READY
  within 300 us. A reference whose current does not fall at ss, 70 C is
  needed.
* At ss_cold_strong and ss_cold_passives_low the start from 0.9 V finds
  V_ref 4.1 % and 4.6 % high at READY. V_ref overshoots from the level at
  which a dead reference leaves VREF (Design failures, 1.9). From V_rec = 0
  at ss_cold_strong READY rises at 306 us, so V_rec is still 2.21 V at
  300 us. The same cases miss at the signed-off ss_cold corner.
* At ss_cold_passives_low and ff_hot_passives_high vref_settle reads 312 us
  and 211 us. READY rises after 200 us there, and the amplifier's kick on
  VREF when the hold is released takes V_ref out of the 1 % band once more.
* The phase margin at ff_cold_strong is 48.9 deg, met with 3.9 deg to
  spare, after C_c was raised to 1.5 pF (Design failures, 3.10).
