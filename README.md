# rivclamp

rivclamp is a trimmed nanoamp shunt limiter hard macro for the rectified
supply V_rec of a passive UHF RFID tag, built on SKY130 (sky130A). When V_rec
reaches the limit V_Lim, a g5v0d10v5 NMOS shunt sinks the rectifier's excess
current, up to 2 mA, so that V_rec stays at 2.00 V. Below the limit the macro
draws about 80 nA at typical. A 4-bit trim word sets the sampler ratio, and
the code is picked from one measurement at 27 C.

The reference is an all-MOS subthreshold design. A PMOS with gate, drain and
source tied is forward-biased into its own n-well and gives a CTAT voltage
V_D, two identical stacked NMOS halve it, and a differential PTAT stage and a
self-cascode PTAT stage are added to V_D/2, after "A 2 V, 32.13 nA, Fully
MOSFET Voltage Limiter for Low Power Applications" (Rayat and Dastanian),
Section 2.1. A two-stage Miller amplifier compares a diode-stack sample of
V_rec with V_ref and drives the shunt gate.

The integrator's document is the [datasheet](doc/datasheet.rst). The
macro is signed off by `signoff`, the sign-off command installed on the
machine, which the project needs and does not contain. Only the last line
`SIGNOFF PASS` of a `signoff run` is a sign-off, and the runs of this
version end in `SIGNOFF OPEN` (Section 2). The macro has no logic, so no
logic bench, Icarus reset test or OpenROAD flow applies to it.

## 1 Block diagram

```
 VREC ─────┬───────────────┬────────────────────┬─────────────────── VCLAMP
           │               │                    │                       │
     ┌─────┴─────┐  ┌──────┴──────┐     ┌───────┴───────┐        ┌──────┴──────┐
     │ reference │  │   sampler   │     │ error amp     │  GATE  │    shunt    │
     │      VREF ├──┼─────────────┼────►│ VREF      OUT ├───────►│  g5v0d10v5  │
     │      VBP  ├──┼─────────────┼────►│ VBP           │        └──────┬──────┘
     │     READY ├──┼─────────────┼────►│ READY         │               │
     └─────┬─────┘  │       VSAMP ├────►│ VFB           │               │
           │        │   TRIM[3:0] │     └───────┬───────┘               │
 VSS ──────┴────────┴─────────────┴─────────────┴───────────────────────┘
           └──── rivclamp_core ───┘
```

## 2 Results

Corners are tt (3.0 V source, 27 C), ss_cold (ss, 2.6 V, -20 C, high
resistors and capacitors) and ff_hot (ff, 5.0 V, 70 C, low resistors and
capacitors), where the voltage is the open-circuit voltage of the rectifier
bench model, except in the power-up and restart rows (powerup_shunt,
vref_settle, ready_vref_powerup and the three restart rows), which use the
specification's source, 0 to 2.2 V in 20 us behind 1 kOhm, instead of the
corner's field. The table below gives the figures of one full
`signoff run signoff/rivclamp.toml`, in the CI run of commit 699ffdc, in
which every bench simulated the extracted core (Section 4) with the schematic
amplifier and shunt. Every figure comes from code 8 at every corner, except
vlim_trimmed and vlim_trimmed_mismatch, which use the code that the trim
routine picks at 27 C (8 at tt, 11 at ss_cold and 5 at ff_hot, and each
mismatch sample its own). Where a bench gives two values, they are the two
starts or steps that its row names.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| vlim_trimmed (-20, 27, 70 C) | 1.93 to 2.07 V | 2.001, 2.000, 1.978 V | 1.999, 2.008, 1.990 V | 2.010, 1.992, 1.961 V | met |
| vlim_trimmed_mismatch (30 samples) | 1.97 to 2.03 V | 1.982 to 2.009 V | | | met |
| vlim_spread_untrimmed (sigma) | none | 29.2 mV | | | reported |
| clamp_tt | 1.90 to 2.10 V | 2.000 V | | | met |
| clamp_full | 1.70 to 2.40 V | 2.000 V | 1.935 V | 2.049 V | met |
| iq at V_rec = 1.5 V | 200 nA at tt | 82.4 nA | | | met |
| load_regulation, 10 uA to 2 mA | 100 mV | 0.12 mV | -1.39 mV | 0.15 mV | met |
| limit_cycle at 100 uA | 20 mV | 0.16 mV | 0.09 mV | 0.00 mV | met |
| phase_margin (10 uA, 100 uA, 2 mA) | 45 deg min | 85.9, 92.5, 88.3 | 93.0, 90.7, 79.1 | 69.2, 88.6, 88.5 | met |
| gain_margin (10 uA, 100 uA, 2 mA) | 10 dB min | 90.2, 72.0, 53.2 | 91.6, 73.4, 55.3 | 79.0, 69.3, 50.0 | met |
| powerup_shunt below 1.7 V | 5 uA | 0.22 uA | 0.38 uA | 0.67 uA | met |
| vref_settle to 1 % | 200 us | 121.2 us | 108.4 us | 139.0 us | met |
| vref_drift, -20 to 70 C | 150 ppm/C | 58.9 | 87.8 | 36.4 | met |
| line_regulation, 1.2 to 2.0 V (stretch) | 0.5 %/V | 2.72 | 0.042 | 2.04 | missed |
| overshoot, 200 uA step (stretch; from 0 and from 10 uA) | 400 mV | 713, 166 mV | 661, 145 mV | 659, 187 mV | missed |
| model_vlim (model against transistors) | 20 mV | 0.00 mV | | | met |
| slowramp_shunt (own) | 5 uA | 0.020 uA | 0.009 uA | 0.029 uA | met |
| slowramp_vref (own) | 1 % | 0.019 % | 0.006 % | 0.009 % | met |
| ready_vref_powerup (own) | 2 % | 0.27 % | 0.25 % | 0.06 % | met |
| ready_vref_slowramp (own) | 2 % | 0.48 % | 1.81 % | 0.07 % | met |
| ready_vref_surge (own; from 0 and from 0.9 V) | 2 % | 1.11, 1.44 % | 1.38, 4.97 % | 0.18, 0.15 % | pending |
| ready_hold (own) | 0 us | 0 us | 0 us | 0 us | met |
| limit_cycle_mismatch (own, 30 samples) | 20 mV | 0.00 to 0.20 mV | | | met |
| release_undershoot (own) | 100 mV | 318 mV | 470 mV | 330 mV | pending |
| surge_peak (own; from 0 and from 0.9 V) | 3.0 V | 2.621, 2.610 V | 2.585, 2.588 V | 2.559, 2.560 V | met |
| surge_recovery (own) | 1.90 to 2.10 V | 1.970, 1.974 V | 1.972, 2.037 V | 2.049 V | met |
| surge_peak_strong (own, 5.0 V field) | 3.0 V | 2.643, 2.644 V | 2.732, 2.734 V | 2.559, 2.560 V | met |
| surge_recovery_strong (own, 5.0 V field) | 1.90 to 2.10 V | 1.968, 1.972 V | 1.945, 2.015 V | 2.049 V | met |
| ready_vref_surge_strong (own, 5.0 V field) | 2 % | 0.66, 1.67 % | 1.49, 5.38 % | 0.18, 0.15 % | pending |
| restart_shunt below 1.7 V (own, after a 1 ms gap) | 5 uA | 0.08 uA | 0.22 uA | 0.23 uA | met |
| restart_vref_settle to 1 % (own, after a 1 ms gap) | 200 us | 154.1 us | 309.1 us | 141.1 us | pending |
| restart_regulation (own; lowest and highest) | 1.93 to 2.07 V | 2.000, 2.000 V | 1.935, 1.936 V | 2.049 V | met |
| slowstart_shunt below 1.7 V (own; 10 and 30 ms ramps) | 5 uA | 0.0205, 0.0622 uA | 0.0006, 0.0002 uA | 0.0070, 0.0074 uA | met |

Rows marked own belong to the project and are not locked. The core's own
configuration, `signoff/rivclamp_core.toml`, adds the rows of the drawn
core. From `signoff run signoff/rivclamp_core.toml` in the same CI run,
core_vref_drift on Magic's netlist reads 113.2, 179.4 and 80.6 ppm/C (tt,
ss_cold, ff_hot) and stays open with a reason that names the tool (Section
4), core_vref_drift_drawn on the mended netlist reads 59.1, 77.9 and 37.1
ppm/C, and the core measures 4,654 um2 against its goal of 5,000 um2. The
restart rows repeat the power-up ramp after 3 ms of regulation and a 1 ms
field gap. After such a gap the macro restarts at every corner, but at
ss_cold V_ref takes 309 us to settle, against 200 us. The shortest benches
were also run at the crossings of the specified ranges, and those figures
are kept in `doc/crossings.rst`. Everything not met, and every part of the
specification not built yet, is listed in `signoff/pending`, which CI
prints.

## 3 Pins

The macro has the pins below. VREF, VBP, READY and VSAMP are internal nets.

| Pin | Type | Description |
|---|---|---|
| VREC | supply | Rectified supply; sensed by the sampler and supplying every block |
| VCLAMP | inout | Shunt drain, joined to VREC at the storage capacitor outside the macro |
| VSS | ground | Ground of every block and of the shunt |
| TRIM0 to TRIM3 | input | Static trim word, high is VREC, low is VSS; code 8 is the centre |

## 4 Drawn core

The reference and the sampler with its trim switches form rivclamp_core, which
is drawn by one klayout.db script, `layout/rivclamp_core.py`, and built by
`make all` into `build/gds/rivclamp_core.gds`. The core measures 57.36 um by
81.13 um (4,654 um2). The halving pair, the sampler units and the
self-cascode stacks sit in isolated p-wells inside one deep n-well at VREC,
and the reference diode's n-well at VSS lies outside it. The MIM capacitors
of the V_ref filter, the divider, the READY timer and the coupling of
ready_n to VREC are placed over the devices.

![rivclamp_core](doc/core_layout.png)

`signoff/rivclamp_core.toml` signs off the core alone: DRC in the kit's
KLayout deck and in Magic's rules, LVS, and its drift on Magic's
capacitance-only extraction. That DRC run does not report the spacing of the
thick-oxide marker hvi to the diffusion and taps that it does not mark,
0.175 um by diff/tap.23 of the kit's periphery rules, so the unit test
`tests/test_hvispacing.py` checks it on the drawn core with
`rivclamp/hvispacing.py`. Magic counts one of the two drawn strips of the
reference diode twice, because the diode's source and drain are one net, so
`make extracted` also writes a copy of Magic's netlist with that one device
set back to its drawn junction, and the macro's configuration simulates
every bench on that copy. The comparison of schematic and extracted figures
is kept in the design failure notes, Section 5.4.

## 5 Limiter model

`model/rivclamp_limiter.va` models the macro between its pins for
tag-level simulation. OpenVAF compiles it into `build/model/` in
`make all`. It holds only continuous-time equations:

```
I_supply = iq * (V_rec / 1.5 V)^iq_exponent                    VREC to VSS
V_Lim    = vlim + step * (code - 8)
V_on     = V_Lim - knee * ln(exp(100 uA / (slope * knee)) - 1)
I_shunt  = slope * knee * ln(1 + exp((V_rec - V_on) / knee))   VCLAMP to VSS
```

The code is read from TRIM0 to TRIM3, each high above half of V_rec, and the
shunt current also falls to zero with its drain voltage below about 0.1 V.
The model bench (`rivclamp/modelbench.py`) simulates the transistors at the
run's corner in the rectifier bench model. The servo holds 100 uA of shunt
current, which gives V_Lim, and is then frozen, and the field of the fixed
source is stepped so that the excess current runs from 100 nA to 2 mA at
codes 8 and 12. A stiff source gives the supply current at 1.5 and 1.9 V.
`rivclamp/limiterfit.py` fits the parameters to these points with scipy,
weighing every point in volts, and the compiled model then runs through the
same rectifier bench. vlim_error is the difference of V_Lim at 100 uA
between model and transistors, and row model_vlim holds it to 20 mV at tt.
The table gives the fit at tt in the full signoff run of Section 2.

| Parameter | Meaning | tt |
|---|---|---|
| vlim | V_Lim at code 8 | 1.99988 V |
| step | V_Lim per code | 25.66 mV |
| slope | shunt conductance above the knee | 45.2 S |
| knee | width of the turn-on | 19 uV |
| iq | supply current at 1.5 V | 82.3 nA |
| iq_exponent | power of V_rec in the supply current | 3.16 |
| vlim_error | model against transistors at 100 uA | 0.01 mV |

The bench prints V_rec to 10 uV, so vlim_error is resolved to 0.01 mV. The
amplifier's integral action holds V_rec within a fraction of a millivolt
from 1 uA to 2 mA of shunt current, so the fitted curve is nearly vertical,
and the knee can stop at the fit's bound of 10 uV (design failure notes,
Section 6.5). The model leaves out the amplifier's own current in
regulation, 2.5 uA at tt.

The planted fault `tests/faults/trim_swap.patch` swaps TRIM0 and TRIM3 where
the top level wires the trim word. In single-corner runs of the patched tree
at tt, the clamp bench reads V_Lim = 1.822 V, so clamp_tt fails, and the
model bench's fitted vlim moves from 1.9998 to 1.8219 V.

`make records` runs the model and code benches at every corner and at -20,
27 and 70 C, and writes `doc/records.rst`: the model's V_Lim at all 16 codes
against the transistors at codes 0, 8 and 15, the trimmed V_Lim, and V_rec
against the field strength from the compiled model.

## 6 Use

The project needs ngspice 45, Python 3.11 with the packages of
`requirements.txt`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the machine. Only the last line `SIGNOFF PASS`
of `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

```
make all        # test sweeps, the compiled model, the drawn core and its extraction
make typical    # whole macro at typical: V_Lim (clamp bench) and quiescent current
make test       # unit tests, then signoff run on each configuration in signoff/
make records    # long records on the fitted model, into doc/records.rst (outside CI)
make datasheet  # plot data of the datasheet, and its PNGs in doc/ (outside CI)
make crossings  # shortest benches at the crossings of the ranges (outside CI)
```

One bench at one corner runs with `make bench BENCH=loop CORNER=ss_cold`.

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block; `rivclamp.spice` is the top level |
| benches | plain ngspice decks, one per bench of the sign-off configuration, and `rectifier.sp`, the rectifier bench model with its current servo |
| rivclamp | trim routine, model fit, ngspice runner, the command benches (trim, loop, model, code, core comparison, drawn-diode runs), the records writer and the core's hvi spacing check |
| model | the Verilog-A limiter model |
| layout | the core's layout script and its picture |
| crossings | configuration of the crossing corners, run outside CI with `make crossings` |
| records | configuration of the long records, run outside CI with `make records` |
| datasheet | configuration and benches of the datasheet's plots, run outside CI with `make datasheet` |
| tests | unit tests; `tests/cases` holds the inputs they read, written by `make_cases.py` |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | datasheet and its plots (`plots.py`), plan review table, design failure notes, crossing runs, long records and the layout picture |
