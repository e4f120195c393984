================
Design failures
================

Each design failure met while building the macro is kept here with its cause
and fix. Figures name the deck or run that made them.

1 Reference
===========

1.1 First reference far from flat
---------------------------------

The first reference gave V_ref = 0.556 V at tt, 27 C, drifted 2180 ppm/C by
the box method over -20 to 70 C and moved 7 %/V from 1.2 to 2.0 V (settled
transients of the block bench at tt). Its loop current is set by the lower
halving NMOS at V_GS = V_D/2 and falls from 16 nA at -20 C to 6.3 nA at 70 C,
so V_D/2 falls at 1.63 mV/K. Its differential PTAT stage added a voltage that
did not grow with temperature (0.143, 0.152 and 0.139 V at -20, 27 and 70 C).

Three causes were found in the differential stage by sweeping it alone with
ideal currents:

* Thin-oxide pfet_01v8 pairs ran near moderate inversion at 8 nA, where the
  gate-source difference is no longer n V_T ln(X).
* The first size ratio mixed a W = 1 um input with a W = 20 um output, which
  fall in different model bins with different thresholds.
* With a thin-oxide NMOS load mirror of 0.5 V the input device lost its
  drain headroom above 40 C and went into triode.

Fix: the pair is now thick oxide (pfet_g5v0d10v5, slope factor near 1.9), the
ratio is built from identical 8 um fingers (1 against 40), and the load mirror
is a low-threshold nfet_01v8_lvt near 0.3 V. The self-cascode stage uses
thick-oxide NMOS fingers in isolated p-wells (1 against 40) with three
injection units. The block bench then gave 0.774 V and 84 ppm/C at tt, 181
ppm/C at ss and 133 ppm/C at ff (DC temperature sweeps of the reference alone
at 2.0 V). The ss figure was still over the limit (note 1.4).

1.2 Flat level above the plan
-----------------------------

With the loop current falling with temperature, V_D/2 falls at 1.63 mV/K and
the flat level of V_D/2 plus PTAT is near 0.77 V, not 0.65 V. The sampler was
changed from 4 of 12 units to 5 of 13 units, so V_Lim at code 8 is 2.6 V_ref
(2.013 V in the sampler bench at tt with V_ref = 0.7744 V).

1.3 Slow READY
--------------

READY rose 250 us after a 20 us ramp at tt and 850 us at ss, -20 C, because a
200 fF capacitor is charged by about one mirror unit. The capacitor was cut to
50 fF, and READY now rises at 76 us (tt), 207 us (ss, -20 C) and 43 us
(ff, 70 C), with V_ref within 0.1 % of its final value at that moment.

1.4 Drift and slow settling at ss, -20 C
----------------------------------------

In the full signoff run of commit d653c66 the reference drifted 193.3 ppm/C
at ss, -20 C (limit 150), and V_ref took 222.8 us to settle within 1 %
(limit 200). In the self-cascode stage one bottom finger worked against 40
top fingers, and the top V_GS fell to 0.13 V at ss, 70 C, where the slope
factor of the thick-oxide NMOS drops, so the stage lost a third of its PTAT
slope above 40 C. The amplifier also kicks VREF by 20 to 30 fC when its hold
is released and when its turn-off comparator starts, which was 1.5 to 2 % of
V_ref on the 1 pF of VREF, and the reference needed about 30 us at ss, -20 C
to recover.

The bottom is now two stacks of four W=2 L=2 devices against 22 top fingers,
which holds the top V_GS above 0.2 V. Two mirror units feed the top and six
units are injected, with eight halving copies returning the added current, and
2 pF of MIM capacitance sits on VREF. The full signoff run of commit 44ba3ee
gave 61.9, 57.0 and 36.4 ppm/C (ss, -20 C, tt and ff, 70 C) and settling
times of 106.1, 118.7 and 90.5 us.

1.5 READY before V_ref had settled
----------------------------------

READY rose 56 us after the 20 us ramp at tt, when the loop current had
settled, but V_ref was still far from its final value in other starts. The
printed ready_vref_error at commit 7f08bab was 18.2 % in the slow ramp bench
and 6.0 and 10.3 % in the surge bench from 0 and from 0.9 V (tt), and 12.4 to
19.4 % in the slow ramp bench at the other corners. Three causes were found.

* The comparator of a mirror unit against halving copies only tells that
  the loop current has settled. VREF is charged by the stage currents
  through 3 pF and then moves with ptat, which sits behind about 12 MOhm at
  tt, so V_ref settled with a 40 us time constant at tt and over 100 us at
  ss, -20 C, long after the comparator tripped.
* Below about 1.1 V the stages pin VREF near V_rec. After the jump of the
  surge bench from 0.9 V, VREF started near 1 V and had to come down through
  ptat.
* The coarse clamp holds V_rec near 2.9 V (tt) until READY, and the bare
  mirror units raise V_ref by 13.6 mV/V there, about 1.5 % above its value
  in regulation.

Fix: READY is now set by a timer. It is charged by a strong-inversion
current from the self-cascode gate node, which moves by under 30 % across
the corners, plus a small share of a unit current. It restarts while the
kick is low and while V_rec is below V_ref plus a PMOS threshold, which also
keeps READY low in the pinned state. Of the 2 pF on VREF, 1.3 pF now goes to
ptat, so the charge that VREF needs to follow ptat no longer passes through
ptat's high impedance, and 0.75 pF stays at VSS against the amplifier's
kicks. READY rises 184, 217 and 138 us after the 20 us ramp starts (tt,
ss, -20 C, ff, 70 C), and ready_vref_error is at most 1.74 % over the
powerup, slowramp and surge benches at the three corners (signoff sim runs
of this change). The 1.5 % of line error at 2.9 V is included in the surge
figures.

Side effects, from the same runs: vref_drift at ss_cold reads 122.1 ppm/C
in place of 62.0, because the drift bench reads V_ref 1 ms after power-up,
before it has settled at ss, 55 and 70 C, and the later READY changes the
value read there. Run for 3 ms, the earlier cell and this one give the same
V_ref at 70 C (0.7428 and 0.7426 V). The release dip moved from 251, 539 and
290 mV to 423, 525 and 241 mV (tt, ss, -20 C, ff, 70 C), because VREF has
less capacitance to VSS against the turn-off comparator.

1.6 READY reset by a fast rise of V_rec
---------------------------------------

With V_rec pushed from 1.5 V towards 2.5 V in 1 us (readyhold bench, tt,
commit 7f08bab), READY was low for 46.1 us. Kick sat on its capacitor to
VSS and was charged by one mirror unit, so it fell 1.1 V behind V_rec. The
injectors turned on, V_ref rose by 6 % and the hold node pulled the READY
comparator low until kick had caught up.

Fix: while READY is high, a PMOS ties kick to VREC, so the injectors stay
off and nothing can restart the timer except the headroom check. The
readyhold bench now gives 0 us at tt, ss_cold and ff_hot. The first cut of
this latch also held READY high in the operating point of the surge bench at
0.9 V, where nothing discharged the timer. The timer is now discharged
whenever the headroom check fails. The PMOS was later removed, because it
latched READY on after a field gap (note 1.10).

1.7 Cascoded mirror units
-------------------------

A cascode of W=2 L=1 a unit, gated by VBP, on every group of mirror units
cut the line sensitivity of V_ref from 13.6 to 0.7 mV/V (reference alone,
tt, 2 to 3 V). It was not kept. It moved V_ref by -1 %, raised vref_drift at
tt from 56 to 84 ppm/C, and in the drift bench at ss_cold it gave 198 ppm/C.
A cascode on the diode feed alone still gave 186 ppm/C there (scratch decks
of the drift bench, outside CI).

1.8 READY late at ss, 70 C
--------------------------

The timer stack XNF1 to XNF3 is driven from the self-cascode gate node, one
top V_GS above V_ref. At ss, 70 C (the slow, hot crossing) the reference's
loop current falls to 0.33 nA, 6.7 times below tt, and gate sits only 0.22 V
above the stack's threshold, so the stack carries a quarter of its typical
current and READY rose at 573 us on the power-up ramp. A sweep of the stack's
geometry from W = 0.42 to 10 um and L = 1 to 20 um left every variant at 21
to 28 % of its typical current there. XNI1 was widened to W = 4 um, L = 1 um,
so that the first inverter trips deep in weak inversion near 0.5 V, and the
timer capacitor was raised to 1.1 pF to hold the delay at tt (commit
923ecc3). READY now rises at 212 us (tt) and 546 us (ss, 70 C) on the
schematic. The rest of the miss is the reference's own speed at that corner:
with an ideal 4 nA added to the timer, READY rose at 132 us, but V_ref took
281 us to settle within 1 %. The slow, hot crossing stays open in
signoff/pending. The timer capacitor was later cut to 0.83 pF (note 1.9).

The reference's unit current, from DC operating points of the schematic
reference at V_rec = 2.0 V, is 2.02 nA at tt, 27 C, 1.20 nA at tt, 70 C,
0.70 nA at ss, -20 C, 0.48 nA at ss, 27 C, 0.33 nA at ss, 70 C, 4.15 nA at
ff, 70 C and 15.75 nA at ff, -20 C. It falls with temperature at every
process corner, so ss, 70 C is its lowest point.

In the power-up bench at the slow, hot crossing V_ref sits at 0.752 V while
V_rec is at 2.2 V before READY and settles at 0.739 V once the loop holds
V_rec near 1.9 V, so the release alone moves V_ref by 1.7 % against a 1 %
band. DC operating points of the extracted core alone at ss, 70 C give
0.7411 V at V_rec = 1.9 V and 0.7466 V at 2.2 V. With the six VREF copies
XPY1 to XPY6 given a fixed source-drain voltage (their gate driven at V_SG
from the master, an ideal test only) the change was -0.3 mV, so their
output conductance carries all of the core's static line sensitivity
(the further 5 mV between 0.7466 and 0.752 V in the macro is not traced).

The work above was the first attempt. Two more were recorded, each a
single power-up run at the slow, hot crossing on Magic's netlist of commit
fe528c3 (with the drawn diode) and the devices edited in by hand; the
unchanged netlist gave vref_settle 517.8 us, READY at 506 us and
powerup_shunt 561 uA there.

2. A thick-oxide PMOS cascode between XPY1 to XPY6 and VREF (W = 40 um,
   L = 0.5 um, gate on VBP) cut the line sensitivity at ss, 70 C to
   +0.55 mV from 1.9 to 2.2 V, but V_ref fell by 18 mV with the copies'
   lower source-drain voltage (at ss, 70 C and at ss, -20 C; tt and ff
   were not run). vref_settle read 757 us (READY 533 us) and powerup_shunt
   567 uA. Not kept; its effect at ss, -20 C is in note 1.9.
3. The master doubled (eight units, sixteen sink copies) for a faster VBP
   pole: vref_settle 633 us (READY 480 us), powerup_shunt 568 uA, and at
   ss, -20 C vref_settle rose from 109 to 312 us. Not kept.

The slow, hot crossing needs a reference whose current does not fall with
temperature, or whose VREF branch runs at several times today's current;
both redesign the reference and its layout, and the crossing stays open
until the whole specification is built.

1.9 READY on the extracted core at ss, -20 C
--------------------------------------------

The macro on the extracted core missed three READY cases at ss, -20 C that
the schematic core met (full signoff run of commit 96b41a4, and single
surge and slow-ramp runs of that commit for the waveforms below).

With V_rec held at 0.9 V the reference is dead, and VREF floats at a level
that only leakage sets: 0.618 V on the schematic and 0.767 V on the
extracted core, while every other node of the reference agrees within
40 mV. When the field arrives the start-up injection lifts VREF by about
0.19 V in both, to 0.81 V on the schematic and 0.96 V on the extracted
core. The overshoot decays through nanoamps, and READY at 283 us found V_ref
3.4 % high (ready_vref_surge from 0.9 V).

The extracted core's timer charges about 17 % slower than the schematic's
(2.62 against 3.15 mV/us in the surge bench), so READY rose at 317 us from
V_rec = 0 and V_rec was still at 2.49 V at 300 us (surge_recovery). The
timer node carries only 70 fF of wiring against its capacitor, and the cause
of the slower charge is not found yet.

On the 1 ms ramp V_ref was still 3 % above its settled value when READY rose
at 941 us with V_rec at 2.4 V (ready_vref_slowramp, 2.23 %). Node ptat,
which sits behind tens of megaohms at this corner, carries 61 fF of wiring
to node tail, which follows V_rec, and 62 fF to VREF. Whether that coupling
slows V_ref is not measured.

Three attempts were recorded. Each was first run on Magic's netlist with the
changed devices edited in by hand, at ss, -20 C and then at tt and ff, 70 C.

1. A weak sink on VREF (W = 0.42 um, L = 20 um, gated by headroom_n) held
   the dead VREF low, and with a 0.75 pF timer every surge row at ss,
   -20 C was met (ready_vref_surge 0.87 to 0.96 %). On the power-up ramp,
   however, V_ref then charged from zero and vref_settle read 400 us at ss,
   -20 C, so the sink was dropped.
2. The timer capacitor alone at 0.75 pF met surge_recovery (1.95 V) and
   ready_vref_slowramp (1.44 %) at ss, -20 C, but ready_vref_surge rose to
   6.68 % there and to 2.04 % at tt.
3. The timer capacitor at 0.83 pF (commit 0f8a629, drawn in ce498d9) met
   every READY row at tt and ff, 70 C, and at ss, -20 C met surge_recovery
   (1.97 and 2.04 V) and ready_vref_slowramp (1.74 %) on the edited
   netlist. ready_vref_surge from 0.9 V read 5.36 % there (6.40 % under a
   5.0 V field).

The design keeps the third. In the full signoff run of commit ce498d9, on
the netlist extracted from the redrawn core, surge_recovery and
surge_recovery_strong are met at every corner, while ready_vref_slowramp
reads 2.35 % at ss, -20 C, ready_vref_surge 5.40 % and
ready_vref_surge_strong 6.41 %. The start from V_rec = 0.9 V was then
read as a start from a dead reference, needing a start-up whose injection
does not depend on where VREF was left; the trace below corrects that
reading. The three rows stay open at ss, -20 C.

A node trace of the surge bench from V_rec = 0.9 V at ss, -20 C on Magic's
netlist of commit fe528c3 (with the drawn diode) showed that the reference
is not dead at 0.9 V but starved: its master sink holds VBP at 22 mV, kick
sits at V_rec, VREF at 0.767 V and the diode at 0.445 V. During the 1 us
step VBP follows V_rec about 1 V below it, the amplifier's tail is pulled
from 0.90 to 2.29 V, and VREF reaches 0.877 V at 22 us. The kick capacitor
then holds kick near 1.2 V while V_rec is at 2.57 V, so the injectors run
until about 30 us although the loop already conducts, and VREF reaches
0.965 V at 40 us. From there it falls with a time constant of about 140 us
(0.879 V at 60 us, 0.813 V at 150 us, 0.793 V at 200 us, against 0.744 V
settled).

Four more changes were run, each a single surge run at ss, -20 C on that
netlist with the devices edited in by hand (ready_vref_surge from V_rec = 0
and from 0.9 V; the unchanged netlist gave 1.87 and 5.40 %):

4. XPK at W = 8 um, L = 1 um (60 units) to end the injection sooner: 1.69
   and 5.48 %.
5. XCK at 5 um by 5 um: 1.53 and 6.02 %.
6. XCK from kick to VBP instead of VSS, so that kick follows V_rec when the
   loop already conducts: from V_rec = 0 the reference did not start (V_ref
   0.19 V, READY high at 21 us), and 6.49 % from 0.9 V.
7. The VREF cascode of note 1.8 (attempt 2): ready_vref_surge 0.44 and
   1.83 %, ready_vref_slowramp 1.56 %, both met. But V_ref fell from 0.744
   to 0.725 V, so V_rec in the surge window read 1.874 and 1.897 V
   (surge_recovery asks at least 1.9 V until the divider is recentred), and
   vref_settle read 436 us on the power-up ramp: V_ref stood at 0.7288 V
   before READY, fell to 0.7108 V by 320 us as V_rec dropped from 2.19 to
   1.93 V at the release, and was back at 0.7252 V only after 1 ms. Without
   the cascode the same release moves V_ref from 0.7506 to 0.7380 V, which
   lands inside the band because the line sensitivity had lifted it first.

The three READY misses at ss, -20 C, the cold surge crossings and the
slow, hot crossing have one cause: VREF is held by a few nanoamps, behind
tens of megaohms by estimate from the unit current, against about 3 pF, so
every disturbance (the start-up, the step of the field, the fall of V_rec at
the release) takes 100 to 150 us to decay at ss, -20 C and longer at ss,
70 C.
The cascode removes the line sensitivity but leaves the release's coupling
into VREF, which then has nothing to offset it. The rows stay open until the
whole specification is built; the fix is a VREF branch at several times
today's current, with cascoded copies, and a recentred divider.

1.10 READY held on by its own kick latch
----------------------------------------

Two benches added for this note, run on the extracted core of commit
cc1b201 (signoff sim, one corner each), showed the macro failing to restart.
In the restart bench (the 20 us power-up ramp again after 3 ms of regulation
and a 1 ms field gap) V_ref had not settled 3 ms after the second ramp at
any corner, V_rec stood at 2.18 V (tt) and 2.19 V (ss, -20 C), and at ff,
70 C the shunt drew 2.51 mA and held V_rec at 0.89 V. In the slowstart bench
(0 to 2.2 V behind 10 kOhm) the shunt drew 917 uA below 1.7 V on the 10 ms
ramp at ff, 70 C, and 131 uA on the 30 ms ramp at tt, 70 C.

The cause was a latch with no power-on state. While READY was high, a PMOS
(XPKR) tied kick to VREC, which turned the injectors off, stopped the timer
restart through XNTK and turned XPH off. A 1 ms gap leaves 0.43 to 0.50 V on
the timer, 0.20 to 0.44 V on kick and 0.29 to 0.47 V on VREF, because the
p+ drains in the VREC n-well clamp these nodes a junction drop above V_rec
as it falls and only leakage discharges them further. XNI1 reads 0.5 V as
high while V_rec is below about 1 V, so ready_n stayed low as V_rec
returned, XPKR lifted kick, and READY followed V_rec with the reference
dead. On a slow ramp at 70 C leakage took ready_n low at V_rec = 0.35 V with
the same result. The amplifier's hold then rested on its headroom sense,
whose gate is VREF, so it reported headroom and let GATE rise.

Fix: XPKR is removed, so only XPK, a copy of the master, lifts kick, and
nothing but the reference's own current ends the start-up. At 7.5 units XPK
alone keeps kick with V_rec through the readyhold bench's 1 V rise in 1 us
(ready_hold 0 us at the three corners). ready_n is coupled to VREC by a
3.5 um by 4.6 um MIM capacitor (XCR), so READY starts low on a ramp, and
XNK is four fingers of W = 0.42 um, L = 0.8 um, so that its leakage holds
kick below XPK's while every bias is off. The full signoff run of the
change met restart_shunt (0.23 uA worst), restart_regulation (1.935 to
2.049 V) and slowstart_shunt (0.059 uA worst) at every corner, and the
slowstart bench at tt, 70 C in the crossing runs drew at most 5.3 nA.

Trials on the way, each run on Magic's netlist with the devices appended by
hand: the capacitor alone, with XPKR kept, mended the restart bench, but a
second ramp of 10 ms behind 10 kOhm after the same gap still let XPKR lift
kick at tt and at ss, -20 C, and V_ref stood at 0.40 and 0.52 V 15 ms later.
XPKR fed through a PMOS gated by VBP mended that case at the three corners,
but its gate needed a met2 lane that the READY rows have no height for.
On the final netlist the same case restarts at the three corners (V_rec
2.000, 1.936 and 2.049 V at the end, shunt at most 45 nA below 1.7 V), but at
ss, -20 C READY stays above half of V_rec up to V_rec = 1.31 V, with V_ref at
0.51 V, because the gap's charge holds the READY inverters until then. That
case has no row and stands in signoff/pending.

Below about 1 V of V_rec the READY inverters have too little gain to hold a
state, and READY follows the charge on its nodes. In single restart runs of
the final netlist READY stays above half of V_rec for the first 10 us of the
second ramp, up to V_rec = 0.99 V (tt) and 1.01 V (ss, -20 C), and for the
first 6 to 9 us of the first ramp, up to 0.56 and 0.89 V. The amplifier's
run node then reaches 0.38 and 0.59 V, and the shunt draws at most 0.23 uA
below 1.7 V.

V_ref after the gap settles in 154.1 us (tt) and 89.3 us (ff, 70 C) but in
309.0 us at ss, -20 C (restart_vref_settle, limit 200 us), where V_ref
overshoots to 0.81 V and decays through nanoamps, as in note 1.9. Runs with
ideal switches that short chosen nodes to VSS in the last 0.1 ms of the gap
(a diagnosis only, on an intermediate cut that still had XPKR) gave 108.9 us with every reference node cleared,
100.7 us with kick and VREF, 268.1 us with kick alone, 389.2 us with VREF
and gate, and 302.7 us with bias, tail, diode, half and mirror. The residue
on kick weakens the injection, so the loop starts about 20 us later, and
the residue on VREF adds to the jump that the start gives V_ref.

Four attempts were recorded, each a restart run at ss, -20 C, with its first
ramp, on Magic's netlist with the devices appended by hand. Attempts 2 to 4
were made on an intermediate cut that still had XPKR, with a 4 um by 4 um
ready_n capacitor.

1. The repair as built: 309.0 us (full signoff run). Without XCR it reads
   298.3 us, but READY then rises at V_rec = 0.71 V at ff, 70 C, so XCR
   stays.
2. An lvt NMOS diode from VREF through a switch gated by kick_n, W = 1 and
   4 um: 312.3 and 314.3 us, with the first start unchanged (109.1 and
   110.1 us).
3. A 5 V NMOS switch from VREF to VSS gated by kick_n: the first start
   rose to 373.8 us and the restart to 460.3 us.
4. A 3 um by 3 um MIM capacitor from VREC to a node that discharges kick
   while READY is low: 259.1 us, but the first start rose to 271.4 us,
   because kick then stays at VSS through the 20 us ramp.

The row stays open in signoff/pending. Clearing kick before the ramp
without holding it low during the ramp needs a node that remembers the gap,
and none was found; the faster VREF branch of note 1.9 would also shorten
this case.

2 Sampler
=========

2.1 Kit p-well diode stops ngspice
----------------------------------

The p-well to deep n-well junctions of the stack were to be modelled with the
kit's parasitic diode sky130_fd_pr__model__parasitic__diode_pw2dn. With it
the operating point fell into a false state (393 uA with VSAMP near 0), and a
single diode behind 1 GOhm did not finish in 10 minutes. The junctions are
left out of the schematic. They add about 0.6 pF from each inner node to VREC
(0.38 fF/um2 over about 1700 um2), so the AC ratio and the settling figures of
the sampler are optimistic until the drawn core is extracted.

2.2 Switched bottom capacitor not used
--------------------------------------

The plan switched the bottom capacitor with the trim bits so that the AC ratio
follows the code. In weak inversion every unit has a conductance of
I/(n V_T) whatever its width, so the incremental ratio of the stack does not
follow the code (0.3348, 0.3333 and 0.3322 at codes 0, 8 and 15 in the first
cut). A fixed divider matches that ratio, and a switched one would add a
creep of about 10 % of every step. The divider is fixed.

2.3 Kit p-well diode with small units
-------------------------------------

The kit diode was tried again on the eight-unit stack, with p-wells of 80
um2. At tt, 27 C, the operating point again fell into a false state, with
22 uA through the stack and VSAMP at 4 mV while every diode carried 1 to 2 pA,
so the solution broke Kirchhoff's current law. A single diode with its anode
behind 1 MOhm did not finish in 60 s. The model card gives a series
resistance of 0.9 nOhm (showmod), which is the likely cause, because it puts
a conductance near 1e9 S into the matrix.

Fix: each p-well junction is carried as a fixed capacitor from its node to
VREC, computed from the card's area and edge terms (0.38 fF/um2 and 0.37
fF/um at zero bias) at the node's reverse bias at V_Lim. The estimate is
36 to 65 fF a node, and the lower arm of the divider is sized with it.

3 Whole macro
=============

3.1 DC sweeps of the source resistance do not converge
------------------------------------------------------

The first clamp bench swept R_s in a DC analysis. Every point needed gmin and
source stepping, and one sweep ran for over 10 minutes without finishing. The
self-biased reference and the comparators of the amplifier give more than one
DC state (a DC temperature sweep of the whole macro jumped to V_ref = 1.18 V at
32 C). Every bench now works from a settled transient, in which a slow servo
(30 us) sets the source conductance until the shunt current equals the target.
The loop bench still needs operating points and checks V_ref and V_rec in
each.

3.2 Shunt on during the power-up hold
-------------------------------------

On the 20 us ramp to 2.2 V at tt the shunt drew 141 uA below 1.7 V (powerup
bench). X is held at VREC while READY is low, so it ramps with V_rec and C_c
couples about 0.1 uA into GATE, which the weak hold NMOS cannot sink.

Fix: during the hold an NMOS grounds the C_c end of R_z, so the coupled
current is sunk before it reaches GATE and GATE keeps a 41 kOhm pull-down.
The same ramp then gave 0.37 uA at tt and 0.21 uA at ss, -20 C (powerup
bench, single-corner runs of commit d653c66).

3.3 Latch in a low state after READY
------------------------------------

At ss, -20 C, with the field ramping to 2.6 V behind 300 Ohm, V_rec rises to
2.59 V while the shunt is held. When READY rises the shunt turns on hard,
V_rec collapses to 1.24 V and stays there with 4.5 mA in the shunt, X near 0
and GATE near V_rec, because at 1.2 V the first stage, the turn-off path and
the sink have no headroom. The same state appeared at tt in the surge bench
(V_rec ends at 1.16 V) and at 55 and 70 C in the drift bench.

Fix: the hold is asserted by a headroom sense as well as by READY low. A copy
of the input stack on one reference unit raises a node when it can no longer
carry half a unit, and the hold then lifts X and grounds GATE through R_z, so
V_rec recovers and the amplifier restarts from the hold. The surge bench now
ends in regulation at every corner (1.92 to 2.08 V after 300 us, signoff run
of commit d653c66).

3.4 Strong field before READY
-----------------------------

With the shunt held off until READY, a field of 5.0 V behind 1.5 kOhm took
V_rec to 3.69 V at ff, 70 C, in the first surge bench, against 3.0 V in the
project's own row. A coarse clamp of two diode-connected PMOS from VREC to
GATE was enabled while READY was low, but the second-stage sink was already
biased (nbias overshoots to about 0.9 V while V_rec is near 3 V) and took most
of the clamp's current.

Fix: the sink is switched off during the hold, and the two clamp PMOS are
W = 20 um. Surge peaks are 2.93 V at tt, 2.59 V at ss, -20 C, and 2.78 V at
ff, 70 C (surge bench, single-corner runs of commit d653c66).

3.5 Step when the coarse clamp lets go
--------------------------------------

Releasing the coarse clamp together with the hold let GATE fall by 0.3 V or
more before X turned the second stage on, and V_rec jumped by 0.17 V. The
clamp is now released by a node that follows READY up through one reference
unit, which lets go 0.2 to 2 us after the hold.

3.6 Shunt slow to let go when the excess ends
---------------------------------------------

When 2 mA of excess current ends in 1 us, V_rec falls 199 mV below V_Lim at
tt, 271 mV at ss, -20 C, and 202 mV at ff, 70 C (release bench, single-corner
runs of commit a55eaf9), against 100 mV in the
project's own row. The fast turn-off trips only when VFB is about 33 mV below
VREF, and about 0.2 uA charges its output, so GATE starts to fall at
921.0 us, when V_rec is already at 1.85 V (tt). At ss, -20 C, C_c then drags
X to 0.24 V as GATE is pulled down, the lift of X is cut once GATE is under
0.5 V, and the second stage fights the pull-down for about 20 us.

Three attempts on the amplifier were made in a separate run folder and none
was kept:

#. A 4:3 trip mirror, a 1.5 uA comparator tail and a strong lift of X. The
   comparator also tripped on the 170 mV dip that follows READY, X stayed at
   VREC, V_rec jumped by about 1 V and reset READY, and the macro cycled
   between 1.8 and 2.95 V.
#. A CMOS inverter on the lift so that it recovers at once. The dip was
   83 mV at tt, but at ss, -20 C, the comparator ran out of headroom, the
   pull-down gave 3 uA, the lift coupled 6 uA into GATE through C_c and
   V_rec collapsed to 1.09 V.
#. A full-swing pull-down held while the comparator trips, the idle clamp cut
   during a trip and the comparator cut during the hold. The dip was 131 mV
   at tt, 109 mV at ss, -20 C, and 310 mV at ff, 70 C, but at 10 uA X was
   left at VREC after a trip and the loop ran as a relaxation oscillator, so
   the loop bench found no operating point at 10 uA.

The row stays on the pending list, at 539 mV at ss, -20 C, after note 3.7. The next step is to lift X
after a trip only to the level at which the second stage carries the sink
current, so that the loop resumes where it was, and to give the pull-down a
minimum on-time.

3.7 Relaxation cycle after a false turn-off under mismatch
----------------------------------------------------------

A full signoff run of the tree with the reference of note 1.4 and the first
comparator loads (run before commit 44ba3ee, not committed on its own) found
five of the 30 mismatch samples of the trim bench out. Two missed 100 uA by
more than 1 % and three held V_Lim at 2.105 to 2.202 V. In sample 22 V_rec
cycled between 1.8 and 2.4 V on the sweep at code 8. The fast turn-off comparator
tripped on a dip of V_rec, pulled GATE down and lifted X to the idle clamp.
X then needed about 10 us to come back through C_c, V_rec overshot by up to
0.35 V, the boosted amplifier pulled it back below the trip point, and the
cycle restarted. With the comparator disabled in a copy of the netlist, a
sample that cycled held 100 uA at a steady V_rec.

The W=1 L=1 load mirror of the comparator set most of its offset. A deck of
the reference and amplifier alone, 30 seeds at tt, 27 C (run outside CI),
put the trip 31 mV of VFB below VREF with a sigma of 10.8 mV and the lowest
sample 11 mV below. The loads are now W=2 L=8, and the same deck gave 35 mV
with a sigma of 4.7 mV and the lowest sample 24 mV below. In the full signoff
run of commit 44ba3ee all 30 trim samples held, from 1.981 to 2.004 V.

The margin is thin, because the cycle itself is still possible after any
trip while the excess persists. With the same loads and the lift of X no
longer gated by GATE, one of 30 samples cycled again (single-bench runs
outside CI). The larger loads also slowed the turn-off, and in the full
signoff run of commit 44ba3ee the release dip grew to 251, 539 and 290 mV
(tt, ss, -20 C, and ff, 70 C), from 191, 313 and 193 mV in the run before.
The release row and the cycle stood on the pending list.

The new sampler reshuffled every mismatch draw, and sample 17 of the trim
bench at tt then cycled between 1.81 and 2.33 V on the sweep at code 8, so
vlim_trimmed_mismatch failed. In a copy of that sample with the comparator
tail cut, it held 100 uA at 1.9873 V. Two causes were found. The trip, at
twice the VREF-side current, sat only about 35 mV of VFB below VREF, which
the dips after READY and after a restart from idle came close to. After a
trip, X was lifted straight from VREC while the second stage still drove
GATE, so X overran the idle clamp by about 0.6 V and the restart from there
overshot into the next trip.

Fix: the trip is at four times the VREF-side current (about 75 mV of VFB at
tt, 60 mV at ss, -20 C, 90 mV at ff, 70 C), a bias unit keeps the load
mirror of the comparator biased while it is off, and a trip cuts the second
stage off VREC through a series switch and lifts X through a weak source
into the idle clamp, so the loop restarts from idle and nothing fights the
pull-down. With the fix, all 30 trim samples at tt held 1.979 to 2.013 V and
all 30 ripple samples stayed under 0.2 mV peak to peak (single-bench
signoff sim runs of commit e72afed). The release dip
fell to 308, 396 and 309 mV (tt, ss, -20 C, ff, 70 C), still over the
project's 100 mV.

3.8 Comparator start kicks VREF after READY
-------------------------------------------

After the READY timer of note 1.5, vref_settle at ss, -20 C, read 224.5 us
against its limit of 200 us (powerup bench, single-corner run of commit
c49b758). V_ref was within 0.6 % of its final value when READY rose at
215.6 us, and left the 1 % band for about 9 us when GATE passed 0.5 V. At
that moment the tail of the fast turn-off comparator jumped from 0.63 to
1.88 V, and the gate charge of its VREF-side input kicked VREF up by about
0.8 %. The split of the VREF capacitor in note 1.5 had left 1.75 pF to VSS
against this kick, where 3 pF had been before.

A larger capacitor on VREF slowed the reference itself (2 pF in the
amplifier gave 309 us at ss, -20 C), and a shorter READY timer (0.5 pF)
settled in 133 us but raised ready_vref_error in the surge bench to 3.8 %
at tt. Neither was kept.

Fix: one reference unit feeds the comparator tail at all times, so the tail
rests near its working level and moves little when the comparator starts.
The powerup bench then gave 126, 60 and 76 us (ss, -20 C, tt, ff, 70 C;
single-corner runs of commit e72afed).

3.9 Coarse clamp level under a strong field at ss, -20 C
--------------------------------------------------------

The coarse clamp stacked two thick PMOS drops on top of GATE, so its level
carried the shunt threshold as well, and all three are highest at ss,
-20 C. Under a 5.0 V field V_rec was held at 3.41 V until READY, against
2.78 V at ff, 70 C, and when the hold was released V_rec fell by 1.4 V in
under a microsecond and the amplifier's input gates pulled VREF down by
about 50 mV. The clamp now senses V_rec with two thick NMOS drops to VSS and
mirrors their current twelve times into GATE (commit 7482f6e). It holds
2.73 V at ss, -20 C and lets the shunt reach 5 uA only above 2.30 V at ff,
70 C. Between the hold's release and node late the mirror still feeds about
2 uA into GATE, and V_rec steps up by about 0.3 V when late lets go at ss,
-20 C from a 0.9 V start. No row fails on it, and it is not yet mended.

3.10 Phase margin at ff, -20 C under a strong field
---------------------------------------------------

The loop bench at the fast, cold crossing with a 5.0 V field gave 42.1 deg
at 10 uA with C_c = 1 pF. C_c was raised to 1.5 pF (commit 1cbbada), which
gave 50.5 deg there and 84.7 deg at tt in single-corner loop runs.

4 Benches
=========

4.1 Surge from 0.9 V started from zero
--------------------------------------

The first surge bench held V_rec at 0.9 V through 1 MOhm while the field
source, still at 0 V, hung on V_rec through R_s of 500 Ohm, so both cases
started near 0 V (vrec_start of 3 mV and 0.4 mV). The weak field is now the
source itself at 0.9 V until 20 us, and the second case starts at 0.90 V.

4.2 Source servo short of 2 mA at ss, -20 C
-------------------------------------------

At ss, -20 C, V_rec settles over about 300 us after the step to 2 mA, and the
servo, which follows it, was still 1.1 % over its target in the 1.4 to
1.5 ms window (2.0225 mA), so the clamp and load-regulation benches printed
no figure. Three of the 30 mismatch samples of the trim bench missed 100 uA by
the same mechanism. The measuring windows were moved to 1.7 to 1.8 ms and to
1.2 to 1.3 ms of the trim hold, and the clamp bench at ss, -20 C, then read
2.0 mA within 1 % (V_rec = 1.951 V).

4.3 Release bench sagged on the macro's own current
---------------------------------------------------

The first release bench left a weak branch of 100 nA at 1.9 V once the field
had gone, less than the macro draws near the limit (about 150 nA at tt and
0.5 to 0.7 uA at ff, 70 C). V_rec then fell for the whole window, which added
about 15 mV to the dip at tt and about 180 mV at ff, 70 C. The weak branch now
gives 1 uA at 1.9 V, and V_rec returns to the limit.

4.4 Loop bench read before V_ref settled at ss, -20 C
-----------------------------------------------------

With 2 pF on VREF, V_ref at ss, -20 C, still moved from 0.7466 to 0.7461 V
between 0.8 and 1.5 ms after power-up, and at 10 uA the settled transient
at 1.0 ms and the operating point disagreed on V_rec by 2.5 mV, over the
bench's own 2 mV check, so the loop bench printed no margin there. The
settling transient now runs to 1.6 ms, and the loop bench gave margins at
every corner.

4.5 Line regulation read before the reference started at 1.2 V
--------------------------------------------------------------

At ss, -20 C, the line-regulation bench read V_ref = 0.484 V with READY low
at 450 to 500 us and printed 43 %/V. On a ramp to 1.2 V the reference alone
reached 0.63 V at 400 us and 0.717 V at 1 ms, because the start-up current
and the mirror units are weak at that supply and corner. The bench now holds
1.2 V until 1.5 ms and reads V_ref from 1.45 ms, and the full signoff run of
commit 44ba3ee gave 1.75 %/V there. The row is a stretch row and is still
missed at every corner.


4.6 Windows checked at ss, -20 C
--------------------------------

Every plain deck was run once at ss_cold with its settling windows three
times longer, from scratch copies outside CI. Figures that moved by more
than 1 mV, or by an equal share of their row, were these.

* Drift: V_ref at 70 C read 1 mV low after 1 ms, and the drift read 114.7
  against 96.1 ppm/C. Settling at ss and 70 C takes about 2 ms, because
  V_ref recovers slowly after the power-up hold at 2.57 V.
* Line regulation: V_ref at 1.2 V was still creeping at 1.5 ms (0.689
  against 0.431 %/V).
* Power-up: V_ref at 400 us was 1.3 mV above its value at 1.2 ms.
* Trim hold: at ss and 70 C the held V_Lim at 1.3 ms read 3.4 mV under the
  value at 3.3 ms.

The drift and core drift benches now read V_ref at 2 ms, the trim hold at
2.1 to 2.2 ms, the power-up bench its final V_ref at 1.15 to 1.2 ms, and
line regulation holds 1.2 V until 3.5 ms and reads 2.0 V at 4.4 ms. After
the change the drift at ss_cold read 93.7 ppm/C and the line regulation
0.424 %/V (single-corner runs of commit b6659a8). The clamp, load
regulation, ripple, quiescent, slow ramp, step, release and ready-hold
figures moved by under 1 mV.

5 Layout of the core
====================

5.1 Array tracks shorted to the start-up rows
---------------------------------------------

In the first drawn reference the met2 tracks of the mirror array ran on to
the met3 lines of the start-up section through the rows of that section, and
Magic's extraction joined bias with sense_n and VREC with hold, kick, sink and
sense_low where two tracks shared a height. The start-up rows now begin below
the array's upper tracks, the nets that cross from the corridor (starve, sink,
sense_low and VSS) have tracks of their own in that upper band, and VREC
reaches the start-up from the right n-tap column of the array.

5.2 Bottom self-cascode stacks left open at the gate
----------------------------------------------------

The gate track of the bottom stacks was not taken to the corridor, because
the corridor was only joined for nets found on a row's strips, and the
stacks carry gate on their poly alone. LVS reported gate in two parts. Nets on
a row's gate bars are now joined to the corridor as well.

5.3 Reference diode against the deep n-well
-------------------------------------------

The diode's n-well at VSS must lie 2.0 um from the tail n-well, which is a
5 V well, and 4.5 um from the deep n-well. Placed in the row of the halving
copies it left no room under the first deep n-well edge, so the deep n-well
and everything in it were raised by 1.6 um.

5.4 Reference diode junction counted one and a half times
---------------------------------------------------------

Magic extracts the reference diode, whose source, gate and drain are one net,
with as = 0.58 um2 and ps = 5.16 um on its source and ad = 0.29 um2 and
pd = 2.58 um on its drain. The source already holds both drawn strips of
0.29 um by 1 um, so one strip is counted twice. The same fault of Magic's
per-terminal accounting for a device with source and drain tied is reported
as issue 237 of Magic's repository ("Unexpected extraction"). On that netlist
V_D reads 45 mV low, V_ref 22 mV low, and the core drifts 167 ppm/C at ss,
-20 C, against 150 ppm/C.

The layout is left as drawn. ``make extracted`` writes Magic's netlist and a
copy in which the diode's source area and perimeter are split evenly over
source and drain (rivclamp.drawndiode), and the macro is simulated on that
copy. The core's configuration keeps Magic's netlist, so core_vref_drift
stays open with a reason that names the tool, and core_vref_drift_drawn runs
the same bench on the mended netlist. The figures below are at tt, 27 C, from
``signoff sim signoff/rivclamp_core.toml corecompare --corner tt`` (with
``--schematic`` for the first column, and on the mended netlist for the
third) and from the clamp bench of the macro at tt, all at commit 1cbbada
with the changes of this note.

=========================  =========  ===============  ================
Figure                     Schematic  Magic's netlist  Diode as drawn
=========================  =========  ===============  ================
V_D of the diode           0.4725 V   0.4276 V         0.4726 V
V_ref                      0.7722 V   0.7500 V         0.7728 V
Sampler ratio at DC        0.38882    0.38882          0.38882
Sampler ratio at 100 kHz   0.3566     0.3684           0.3683
V_Lim at code 8            1.9979 V   not run          1.9998 V
=========================  =========  ===============  ================

The sampler's ratio at 100 kHz rises by 3 % on the extracted netlist, where
the p-well junctions and the wiring add to the divider's lower plates. At
ss, -20 C, the core on the mended netlist drifts 77.4 ppm/C
(core_vref_drift_drawn) and the macro 87.5 ppm/C (vref_drift). On Magic's
own netlist V_Lim at code 8 falls to 1.88 V at ss, -20 C, and at 70 C the
amplifier runs out of headroom, so V_rec fell to 1.70 V and vref_drift read
525 ppm/C in the drift bench.

5.5 Core over its area goal
---------------------------

The core measures 6,010 um2 against the goal of 5,000 um2. The reference
alone takes 3,940 um2, because its devices fill more than their budget: the
mirror array is 43.6 um by 30.9 um for 23 units of L = 15 um with dummies
and n-tap columns, the differential pair is 57 um long for 41 fingers of
W = 8 um, and the corridor of met1 lines on the left edge is 5 um wide. The
merged sampler has 185 fingers of W = 5 um in eight p-wells and two dummies,
which fold into four rows of cells above the array and add 2,070 um2. The
two trim units are 46 um and 33 um long, so no three rows hold the stack.

The core was redrawn on a new floorplan for the READY rework and the
top-plate divider (commit 88e7392). The logic of the READY section stands on
pairs of facing rows beside the mirror array, and the core measured
4,640 um2 in the LVS run of the core's configuration at that commit.

5.6 Trim risers of one net too close
------------------------------------

The met3 riser from the TRIM3 switch of unit C passed 0.42 um from the TRIM3
riser of unit A in the row above and failed the met3 spacing of both decks.
A riser that comes within 0.8 um of a higher riser on the same net now jogs
onto it.

5.7 Thin taps too close to the thick-oxide marker
-------------------------------------------------

The p-taps of the halving pair and of the sampler units are thin devices in
p-wells cut out of the deep n-well's n-well, and the hvi marker covers that
n-well up to the edge of each p-well. The taps stood 0.13 um from that edge,
the spacing of a p-tap to an n-well, and so 0.13 um from hvi, against the
0.175 um of diff/tap.23 in the kit's periphery rules, at 12 places, which
the sign-off DRC run did not report. The taps now stand 0.18 um from the
p-well's edge, each of those p-wells is 0.05 um taller, the array above the
upper sampler cells moved up to keep the cells' gate contacts 0.235 um from
its p-diffusion, and a unit test of the drawn core checks the hvi spacing.

6 Model
=======

6.1 Operating points for the limiter curve
------------------------------------------

The first model bench took each point of the shunt curve from a DC operating
point. With the servo of the rectifier bench model, gmin and source stepping
failed at every point and ngspice fell back to a state with V_rec at the 3 V
source. With a current source into VREC, V_ref sat at 0.12 to 0.29 V from
200 uA up and READY was low at most points. The macro has a held and a
collapsed state, so every point is now the end of a transient from power-up,
as in the other benches.

6.2 Servo rang at the lowest levels
-----------------------------------

A staircase of the servo's target from 100 uA down to 100 nA settled down to
2 uA at tt, but from 500 nA V_rec swung by a growing amount, to more than
200 mV peak to peak at the 100 nA level. At these
currents the loop's crossover lies below its integral zero, and the servo's
own integrator adds a third integration. The servo now sets the source only
for the hold at 100 uA. It is then frozen, and the field of the now fixed
Thevenin source is stepped, so every further point is fed as a rectifier
feeds the macro.

6.3 Supply current in regulation
--------------------------------

The field of each level was first set from the supply current at V_Lim
extrapolated from 1.5 and 1.9 V, about 0.2 uA at tt. In regulation the
amplifier draws 2.49 uA at tt (hold run of the model bench), so the levels
below 5 uA fell short, and the 2 uA level gave 0.84 uA of shunt current. The
supply current is now measured at the servo's hold at code 8 in a run of its
own, and every curve run of the transistors and of the model steps the field
by the same table.

Below about 1 uA of excess current the shunt current stops falling, and the
macro's own supply current falls instead. The lowest settled shunt current
is 0.95 uA at tt, 0.34 uA at ss, -20 C and 1.78 uA at ff, 70 C (model bench
in the datasheet run of commit 47f763e). When the source gives less than
the supply current in regulation, V_rec rings by up to 20 mV at about
1.4 kHz for several milliseconds (a run at tt with the excess 0.9 to 1.8 uA
below zero). The specification sets no row there, and the datasheet states
the range from 10 uA.

6.4 Steps of the excess at slow corners
---------------------------------------

The first records run held each level for 200 us after a step of the field.
At ss, -20 C the model bench stopped at all three temperatures, with V_rec
still moving by 1.3 to 1.8 mV within the last tenth of the 50 uA level, and
at tt, 70 C it moved by 0.61 mV. Each fall of the excess dips V_rec by 35 to
50 mV, and the loop recovers with a time constant near 300 us at ss, 70 C,
which is the slow release of note 3.6. Ramps of 100 us with 500 us levels
still left 1.0 and 2.2 mV of movement at ss, 27 C and ss, 70 C (second
records run). Each level is now reached by a geometric ramp of 200 us, half
a decade at most in each straight piece, and held for 1.2 ms, and the climb
from 100 nA to 300 uA ramps over 1.4 ms. At ss, 70 C every level of code 8
then settled, and at code 12 the 1 uA level still moved by 0.74 mV, where
the shunt current sits at 0.49 uA and the macro's own supply current takes
up the change (note 6.3). Levels of 1 uA and below may therefore stay
unsettled. They are written out and counted in unsettled_points, and are
not fitted.

6.5 Fitted slope and knee at their bounds
-----------------------------------------

The integral action of the amplifier holds V_rec within a fraction of a
millivolt from 1 uA to 2 mA of shunt current, and with the steps of the
first schedule V_rec even fell slightly as the current rose. The fit of the
softplus curve then stopped at its bounds, a slope of 100 S and a knee of
10 uV, with a residual of 0.24 to 0.30 mV rms (model bench at tt and ss,
-20 C). With the ramps of note 6.4 the curves are monotonic, and the fit
gives 56.6 S and 20 uV at tt and 26.8 S at ss, -20 C, where the knee still
stops at 10 uV, with residuals of 0.002 and 0.024 mV rms (model bench in the
datasheet run of commit 47f763e). The model then turns on within a few tens
of microvolts of V_Lim, which is what the transistors do in the rectifier
bench model, and its V_Lim, trim step and supply current carry the
information.

6.6 TRIM0 and TRIM3 swapped
---------------------------

The planted fault swaps TRIM0 and TRIM3 where the top level wires the trim
word into the core. Code 8 then switches the smallest trim unit, and the
clamp bench reads V_Lim = 1.822 V at tt, so clamp_tt fails. In the model
bench of the patched tree at tt the fitted vlim moves from 1.9998 to
1.8219 V and the step from 25.66 to 25.14 mV, and the fitted exponent of the
supply current from 3.16 to 13.86, because at 1.9 V the macro is already
above its limit and the amplifier draws its regulating current. The
vlim_error stays at 0.13 mV, because the model follows the transistors it
was fitted to.
