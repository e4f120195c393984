==================
rivclamp datasheet
==================

rivclamp is a trimmed shunt limiter hard macro for the rectified supply
V_rec of a passive UHF RFID tag, on SKY130 (sky130A). When V_rec reaches the
limit V_Lim, a g5v0d10v5 NMOS shunt sinks the rectifier's excess current, up
to 2 mA, and holds V_rec at 2.00 V ±70 mV after trim across process, -20 to
70 C and field strength. Below the limit the macro draws 82 nA at 1.5 V
(tt, 27 C). An all-MOS subthreshold reference, built on a PMOS diode with
gate, drain and source tied, sets the limit through a trimmed sampler and a
two-stage Miller amplifier.

1 Block diagram
===============

.. code-block:: text

    VREC ─────┬───────────────┬────────────────────┬─────────────── VCLAMP
              │               │                    │                   │
        ┌─────┴─────┐  ┌──────┴──────┐     ┌───────┴───────┐    ┌──────┴──────┐
        │ reference │  │   sampler   │     │ error amp     │GATE│    shunt    │
        │      VREF ├──┼─────────────┼────►│ VREF      OUT ├───►│  g5v0d10v5  │
        │      VBP  ├──┼─────────────┼────►│ VBP           │    └──────┬──────┘
        │     READY ├──┼─────────────┼────►│ READY         │           │
        └─────┬─────┘  │       VSAMP ├────►│ VFB           │           │
              │        │   TRIM[3:0] │     └───────┬───────┘           │
    VSS ──────┴────────┴─────────────┴─────────────┴───────────────────┘
              └──── rivclamp_core ───┘

The loop closes through the storage capacitor on V_rec. The second stage's
source is VREC, so V_rec reaches the shunt gate directly, which is the
loop's proportional path, and the first stage adds integral action through
the Miller capacitor. Until READY rises, a hold keeps the shunt off and a
coarse clamp that needs no reference limits V_rec.

2 Pins
======

The macro has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VREC
     - supply
     - Rectified supply, sensed by the sampler and supplying every block
   * - VCLAMP
     - inout
     - Shunt drain. Join it to VREC at the storage capacitor, outside the
       macro, so that the shunt current does not flow in the sense path.
   * - VSS
     - ground
     - Ground of every block and of the shunt
   * - TRIM0 to TRIM3
     - input
     - Static trim word, high at VREC and low at VSS; code 8 (TRIM3 high) is
       the centre code

3 Operating conditions
======================

The macro is specified and characterised under the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Note
   * - V_rec below the limit
     - 0.9 V to V_Lim
     - READY rises only once the reference runs; see Section 3.2
   * - Excess rectifier current
     - 10 uA to 2 mA
     - regulated; see Section 3.1 below 10 uA
   * - Storage capacitance on V_rec
     - 1 nF
     - the loop was characterised with 1 nF
   * - Open-circuit voltage of the rectifier
     - 2.6 to 5.0 V
     - behind its own source resistance
   * - Temperature
     - -20 to 70 C
     -
   * - Trim word
     - static, tied to VREC or VSS
     - the pins drive the gates of 5 V switches

3.1 Small excess current
------------------------

At the smallest excess currents the shunt current stops falling, at 0.34 uA
(ss, -20 C) to 1.78 uA (ff, 70 C), and the macro's own supply current falls
instead, from 2.5 uA in regulation at tt. When the source gives less than
that, V_rec moves below the limit and the loop can ring by up to 20 mV at
about 1.4 kHz for several milliseconds. No row of the specification covers
this range, and the ringing was seen in single runs at tt only (design
failure notes, Section 6.3).

3.2 Start-up and field gaps
---------------------------

Until the internal READY flag rises, the shunt is held off and a coarse
clamp that needs no reference limits V_rec (Section 4). READY rises once a
timer has run with the reference's current flowing, and V_ref is then
within 2 % of its settled value, except when a field arrives with V_rec
held at 0.9 V at ss, -20 C (5.0 %, and 5.4 % under a 5.0 V field, in the
README's results). The start-up injection is ended only by the
reference's own current, so nothing left on the macro's nodes can switch
it off.

A field gap of 1 ms leaves up to 0.5 V on internal nodes. When the field
returns on the specification's 0 to 2.2 V ramp in 20 us behind 1 kOhm, at
code 8, the macro restarts at every corner, with the shunt under 0.23 uA
below 1.7 V, and V_ref settles to 1 % in 154 us (tt), 309 us (ss, -20 C)
and 141 us (ff, 70 C), which misses the 200 us of the first power-up at ss,
-20 C. When a stronger field returns instead, V_rec rides the coarse clamp
until READY, V_ref can take more than 200 us to settle, and the release of
the shunt can briefly pull V_rec below 1.7 V (single runs, outside the
project's benches). Below about 1 V of V_rec the READY logic has too little
gain to hold a state, and READY can follow the charge on its nodes for the
first 10 us of the ramp. When the field returns over 10 ms instead, at ss,
-20 C READY stays above half of V_rec until V_rec reaches 1.31 V, before
the reference runs (a single run, design failure notes, Section 1.10); the
shunt stays under 2 nA and V_ref settles about 2 ms later.

4 Absolute ratings
==================

The limits below are set by the devices that see V_rec and by what the
benches have shown. No bench checks the terminal voltages of each device
against its kit rating.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - What sets it
   * - Peak V_rec in a surge
     - 3.0 V
     - the project's surge rows; V_rec peaks at 2.73 V worst when a 5.0 V
       field arrives before the reference is up
   * - Open-circuit voltage of the rectifier
     - 5.0 V
     - the highest field of the surge benches
   * - Shunt current
     - 2 mA
     - the specified range; the field record lists where it is passed

The devices that see the full V_rec are 5 V parts (g5v0d10v5). The sampler
divides V_rec across eight thin-oxide units, and the reference's thin-oxide
devices hang below 5 V mirrors.

5 Trim procedure
================

The code is picked once, at 27 C:

1. Set the code to 8 and feed the macro 100 uA of excess current from a
   source of at least 2.6 V behind its resistance.
2. Measure V_Lim, the V_rec at 100 uA of shunt current.
3. Set the code to 8 + round((2.00 V - V_Lim) / 25 mV), clamped to 0 to 15.

The design step is 25 mV per code. At 27 C the fitted step is 25.60 to
25.69 mV at the three process corners (long records), so the design step
is 0.6 to 0.7 mV per code short, which adds under 6 mV at code 0 or 15. The step is proportional
to absolute temperature, 21.3 mV at -20 C and 29.3 mV at 70 C, and that term
is part of the trimmed V_Lim error budget. The code reaches eight steps down
and seven up from code 8. The routine is rivclamp/trim.py, with its unit
tests.

6 Results
=========

The table below gives the specification's rows from one full `signoff run`
of each configuration, in the CI run of commit 699ffdc. Each worst figure is
taken over tt, ss_cold (ss, 2.6 V field, -20 C) and ff_hot (ff, 5.0 V field,
70 C), or over the 30 mismatch samples at tt; the power-up rows here
(powerup_shunt and vref_settle), and the restart rows in the README's
results, use the specification's source, 0 to 2.2 V in 20 us behind 1 kOhm,
instead of the corner's field. Every figure comes from code 8 at every
corner, except vlim_trimmed and vlim_trimmed_mismatch, which use the code
that the trim routine picks at 27 C (8 at tt, 11 at ss_cold and 5 at ff_hot,
and each mismatch sample its own). "Transistors" means the drawn core as
extracted by Magic, with its reference diode's junction set back to the
drawn strips, together with the schematic amplifier and shunt. "Extracted
core" means the core alone. "Model and transistors" compares the fitted
model with those transistors.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - From
     - Status
   * - vlim_trimmed, -20 to 70 C
     - 1.93 to 2.07 V
     - 1.961 to 2.010 V
     - transistors
     - met
   * - vlim_trimmed_mismatch, 30 samples
     - 1.97 to 2.03 V
     - 1.982 to 2.009 V
     - transistors
     - met
   * - V_Lim spread before trim, sigma
     - reported
     - 29.2 mV
     - transistors
     - reported
   * - clamp_tt, V_Lim at code 8
     - 1.90 to 2.10 V
     - 2.000 V
     - transistors
     - met
   * - clamp_full, V_rec at 2 mA
     - 1.70 to 2.40 V
     - 1.935 to 2.049 V
     - transistors
     - met
   * - iq at 1.5 V, tt
     - 200 nA
     - 82.4 nA
     - transistors
     - met
   * - load_regulation, 10 uA to 2 mA
     - 100 mV
     - -1.39 to 0.15 mV
     - transistors
     - met
   * - limit_cycle at 100 uA
     - 20 mV
     - 0.16 mV
     - transistors
     - met
   * - phase_margin
     - 45 deg min
     - 69.2 deg
     - transistors
     - met
   * - gain_margin
     - 10 dB min
     - 50.0 dB
     - transistors
     - met
   * - powerup_shunt below 1.7 V
     - 5 uA
     - 0.67 uA
     - transistors
     - met
   * - vref_settle to 1 %
     - 200 us
     - 139.0 us
     - transistors
     - met
   * - vref_drift, -20 to 70 C
     - 150 ppm/C
     - 87.8 ppm/C
     - transistors
     - met
   * - core_vref_drift, Magic's netlist
     - 150 ppm/C
     - 179.4 ppm/C
     - extracted core
     - open, tool
   * - core_vref_drift_drawn, drawn junction
     - 150 ppm/C
     - 77.9 ppm/C
     - extracted core
     - met
   * - model_vlim, tt
     - 20 mV
     - 0.00 mV
     - model and transistors
     - met
   * - overshoot, 200 uA step (stretch)
     - 400 mV
     - 713 mV
     - transistors
     - missed
   * - line_regulation (stretch)
     - 0.5 %/V
     - 2.72 %/V
     - transistors
     - missed

Both runs end in SIGNOFF OPEN, and neither is a sign-off. The project's own
rows, among them the READY, restart and release rows that stay open, are in
the README's results, and every open item is in signoff/pending with its
best figure and reason. core_vref_drift is open because Magic counts one
strip of the reference diode twice, and the row on the drawn junction
stands in for it.

7 Limiter model
===============

A Verilog-A model, model/rivclamp_limiter.va, stands in for the macro in a
tag-level simulation. It has the macro's pins and two parts, a supply
current and a shunt current that turns on at the trimmed limit:

.. code-block:: text

    I_supply = iq * (V_rec / 1.5 V)^iq_exponent
    V_Lim    = vlim + step * (code - 8)
    I_shunt  = slope * knee * ln(1 + exp((V_rec - V_on) / knee))
    V_on     = V_Lim - knee * ln(exp(100 uA / (slope * knee)) - 1)

The model bench fits the parameters at each corner to the transistor curves
at codes 8 and 12 and the supply current at 1.5 and 1.9 V. The table below
gives the fit of the model bench in the datasheet run (Section 8). A knee of
10 uV is the fit's lower bound, and the bench prints V_rec to 10 uV.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt, 27 C
     - ss, -20 C
     - ff, 70 C
   * - vlim
     - V_Lim at code 8 (V)
     - 1.99988
     - 1.93598
     - 2.04862
   * - step
     - V_Lim per code (mV)
     - 25.66
     - 21.28
     - 28.94
   * - slope
     - shunt conductance above the knee (S)
     - 45.2
     - 33.0
     - 61.4
   * - knee
     - width of the turn-on (uV)
     - 19
     - 11
     - 26
   * - iq
     - supply current at 1.5 V (nA)
     - 82.3
     - 19.4
     - 317.8
   * - iq_exponent
     - power of V_rec in the supply current
     - 3.16
     - 3.54
     - 2.59
   * - vlim_error
     - model against transistors at 100 uA (mV)
     - 0.01
     - 0.04
     - under 0.01

The model leaves out the amplifier's own current in regulation (2.5 uA at
tt), and its slope and knee come near the fit's bounds wherever the
transistors hold V_rec within a fraction of a millivolt. The long records
(doc/records.rst) compare it with the transistors at codes 0, 8 and 15 and
sweep it against the field.

8 Curves
========

The plots below come from one `make datasheet` run on the sources of commit
e13d41c, on the extracted core with the schematic amplifier and shunt,
unless a plot says model.

Shunt current at code 8, transistors and model, at the three corners:

.. image:: shunt_current.png

Trimmed V_Lim against temperature, and V_Lim against code at tt:

.. image:: vlim_temperature.png

.. image:: vlim_code.png

V_ref against temperature at 100 uA of shunt current:

.. image:: vref_temperature.png

Power-up on the specification's 0 to 2.2 V ramp in 20 us, tt:

.. image:: powerup.png

Loop gain and phase at the shunt gate at 10 uA, 100 uA and 2 mA, tt:

.. image:: loop.png

Supply current below the limit, trimmed, at the three corners:

.. image:: supply_current.png

The drawn core, 57.36 um by 81.13 um:

.. image:: core_layout.png
