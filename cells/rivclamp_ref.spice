* ----------------------------------------------------------------------------
* rivclamp_ref.spice  all-MOS subthreshold reference with ready flag
* ----------------------------------------------------------------------------

.subckt rivclamp_ref VREC VREF VBP READY VSS

* --------------------------------------------------------------------------
* PMOS mirror
* --------------------------------------------------------------------------

* Every 5 V copy is one W=2 L=15 unit (30 um2) of about 2 nA. The master
* carries four units so that the VBP pole, loaded by the amplifier gates,
* settles inside the start-up window.
XPM1  VBP           VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ master, unit
XPM2  VBP           VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ master, unit
XPM3  VBP           VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ master, unit
XPM4  VBP           VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ master, unit
XPD   diode         VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ diode feed, unit

* --------------------------------------------------------------------------
* Master sink
* --------------------------------------------------------------------------

* The halving devices set the loop current, so the master sink copies the
* lower one. A 5 V cascode keeps V_rec off the thin-oxide copies, and its gate
* has its own diode bias because every core node is dead before start-up.
XPB   bias          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ bias feed, unit
XNBH  bias          bias          bias_low      VSS           sky130_fd_pr__nfet_g5v0d10v5  W=1     L=4    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ 0.6 V at 2 nA
XNBL  bias_low      bias_low      VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=1     L=4    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ lifts bias to 0.9 V
XNC   VBP           bias          sink          VSS           sky130_fd_pr__nfet_g5v0d10v5  W=8     L=1    as=2.32   ad=2.32   ps=16.58  pd=16.58          $ sink held near 0.4 V
XNM1  sink          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNM2  sink          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNM3  sink          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNM4  sink          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNM5  sink          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNM6  sink          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNM7  sink          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNM8  sink          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy

* --------------------------------------------------------------------------
* CTAT core
* --------------------------------------------------------------------------

* The diode current is mostly sidewall, so ps and pd follow the drawn
* one-finger device. Its n-well is tied to VSS and must stay apart from the
* wells at VREC.
XDD   diode         diode         diode         VSS           sky130_fd_pr__pfet_01v8       W=1     L=0.5  as=0.29   ad=0.29   ps=2.58   pd=2.58           $ junction diode, 0.47 V at 1 nA

* halving pair, each in its own p-well
XNH1  diode         diode         half          half          sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ sets loop current at V_D/2
XNH2  half          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ sets loop current at V_D/2

* --------------------------------------------------------------------------
* Differential PTAT stage
* --------------------------------------------------------------------------

* Offset buffer: the pair runs at a current ratio fixed by its own mirror and
* the self-cascode load, so ptat - half = n V_T ln(X) with X near 130. Thick
* oxide is used because the thin-oxide pairs drifted out of weak inversion
* over temperature. Both halves of the pair share one n-well tied to tail.
XPT1  tail          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ tail, 6 units
XPT2  tail          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ tail, 6 units
XPT3  tail          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ tail, 6 units
XPT4  tail          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ tail, 6 units
XPT5  tail          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ tail, 6 units
XPT6  tail          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ tail, 6 units
XPA3  mirror        half          tail          tail          sky130_fd_pr__pfet_g5v0d10v5  W=8     L=1    as=2.32   ad=2.32   ps=16.58  pd=16.58          $ dense input, one finger
XPA4  ptat          ptat          tail          tail          sky130_fd_pr__pfet_g5v0d10v5  W=320   L=1    nf=40  as=49.3   ad=46.4   ps=366    pd=348     $ sparse output, 40 fingers
XNAM  mirror        mirror        VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=4     L=4    as=1.16   ad=1.16   ps=8.58   pd=8.58           $ load mirror in
XNAO  ptat          mirror        VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=4     L=4    as=1.16   ad=1.16   ps=8.58   pd=8.58           $ load mirror out

* --------------------------------------------------------------------------
* Self-cascode PTAT stage
* --------------------------------------------------------------------------

* Self-cascode: 8 units in the bottom against 2 in the top, and 22 top fingers
* against two stacks of 4 fingers in series, add n V_T ln(176). The top fingers
* share one isolated p-well tied to VREF, and both bottom stacks share one
* tied to ptat.
* The bottom is stacked to hold the top above V_GS = 0.2 V. With one bottom
* finger against 40 top fingers the top fell to 0.13 V at ss, 70 C, where the
* slope factor of the thick-oxide NMOS drops, and the stage lost a third of
* its PTAT slope above 40 C.
XPG1  gate          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ self-cascode top, unit
XPG2  gate          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ self-cascode top, unit
XPY1  VREF          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ injection, unit
XPY2  VREF          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ injection, unit
XPY3  VREF          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ injection, unit
XPY4  VREF          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ injection, unit
XPY5  VREF          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ injection, unit
XPY6  VREF          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ injection, unit
XNB1  VREF          gate          stack1        ptat          sky130_fd_pr__nfet_g5v0d10v5  W=2     L=2    as=0.58   ad=0.58   ps=4.58   pd=4.58           $ first bottom stack
XNB2  stack1        gate          stack2        ptat          sky130_fd_pr__nfet_g5v0d10v5  W=2     L=2    as=0.58   ad=0.58   ps=4.58   pd=4.58           $ first bottom stack
XNB3  stack2        gate          stack3        ptat          sky130_fd_pr__nfet_g5v0d10v5  W=2     L=2    as=0.58   ad=0.58   ps=4.58   pd=4.58           $ first bottom stack
XNB4  stack3        gate          ptat          ptat          sky130_fd_pr__nfet_g5v0d10v5  W=2     L=2    as=0.58   ad=0.58   ps=4.58   pd=4.58           $ first bottom stack
XNB5  VREF          gate          stack5        ptat          sky130_fd_pr__nfet_g5v0d10v5  W=2     L=2    as=0.58   ad=0.58   ps=4.58   pd=4.58           $ second bottom stack
XNB6  stack5        gate          stack6        ptat          sky130_fd_pr__nfet_g5v0d10v5  W=2     L=2    as=0.58   ad=0.58   ps=4.58   pd=4.58           $ second bottom stack
XNB7  stack6        gate          stack7        ptat          sky130_fd_pr__nfet_g5v0d10v5  W=2     L=2    as=0.58   ad=0.58   ps=4.58   pd=4.58           $ second bottom stack
XNB8  stack7        gate          ptat          ptat          sky130_fd_pr__nfet_g5v0d10v5  W=2     L=2    as=0.58   ad=0.58   ps=4.58   pd=4.58           $ second bottom stack
XNT   gate          gate          VREF          VREF          sky130_fd_pr__nfet_g5v0d10v5  W=44    L=2    nf=22  as=7.0    ad=6.4    ps=75     pd=70      $ sparse top, 22 fingers, sets V_ref

* ptat return
* The bottom returns 8 units into ptat, where the load mirror takes only the
* tail split. Eight halving copies sink the 4 units added to the stage, so
* the pair keeps its 5 to 1 split.
XNP1  ptat          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNP2  ptat          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNP3  ptat          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNP4  ptat          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNP5  ptat          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNP6  ptat          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNP7  ptat          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy
XNP8  ptat          half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=3     L=2    as=0.87   ad=0.87   ps=6.58   pd=6.58           $ halving unit copy

* VREF hold capacitor
* The amplifier kicks VREF by 20 to 30 fC when its hold is released and when
* its turn-off comparator starts, so VREF keeps 0.75 pF to VSS on top of the
* amplifier's 1 pF. The rest of the capacitance goes to ptat. A VREF that
* lags or leads ptat forces its charging current through ptat, which sits
* behind about 12 MOhm at tt, and with all 2 pF to VSS that mode settled with
* a 40 us time constant at tt and over 100 us at ss, -20 C. The part tied to
* ptat carries that current itself.
XCV   VREF          VSS                                       sky130_fd_pr__cap_mim_m3_1    W=19    L=19                                                   $ 0.75 pF against the kicks
XCVP  VREF          ptat                                      sky130_fd_pr__cap_mim_m3_1    W=25    L=25                                                   $ 1.3 pF, moves with ptat

* --------------------------------------------------------------------------
* Ready flag
* --------------------------------------------------------------------------

* READY is asserted when a timer has run with V_rec clear of V_ref. On the
* 20 us ramp it rises 205 us (tt), 273 us (ss, -20 C), 132 us (ff, 70 C) and
* 506 us (ss, 70 C) after the ramp starts, on the extracted core. The
* extracted timer charges about a sixth slower than the schematic's, so the
* capacitor is sized on the extracted core. The timer restarts whenever the
* start-up kick fires or V_rec falls below the headroom check. No current in
* the reference settles ahead of V_ref, which still moves by several percent
* for tens of microseconds after the loop current is final, so READY waits
* for time.

* headroom check
* The unit reaches node headroom only while V_rec exceeds V_ref by a PMOS
* threshold (V_rec of 1.34 V at tt, 1.47 V at ss, -20 C, 1.21 V at ff,
* 70 C). Below it the stages pin VREF near V_rec, and READY must stay low.
XPHU  headroom_feed VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ unit
XPHV  headroom      VREF          headroom_feed VREC          sky130_fd_pr__pfet_g5v0d10v5  W=4     L=0.5  as=1.16   ad=1.16   ps=8.58   pd=8.58           $ small, since its gate couples V_rec steps into VREF
XNHC  headroom      bias          headroom_low  VSS           sky130_fd_pr__nfet_g5v0d10v5  W=4     L=1    as=1.16   ad=1.16   ps=8.58   pd=8.58           $ cascode for the thin copy
XNHL  headroom_low  half          VSS           VSS           sky130_fd_pr__nfet_01v8_lvt   W=1.5   L=2    as=0.435  ad=0.435  ps=3.58   pd=3.58           $ half a halving copy
XPHI  headroom_n    headroom      VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1    as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ logic
XNHI  headroom_n    headroom      VSS           VSS           sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1    as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ logic

* timer current
* A unit current is three times lower at ss, -20 C than at tt, and the timer
* would then run past the surge window there. The main current comes from a
* stack of three W=0.42 L=20 thick-oxide NMOS driven by the self-cascode gate node, which
* sits one top V_GS above V_ref and so gives a strong-inversion current that
* moves by under 30 % across the corners. At ss, 70 C the unit falls to
* 0.33 nA, gate sits only 0.22 V above the stack threshold and the stack
* carries a quarter of its typical current. It flows only before READY. A
* small share of a unit is added so that the timer is shorter at ff, 70 C.
XPFD  flat_mirror   flat_mirror   VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=4     L=1    as=1.16   ad=1.16   ps=8.58   pd=8.58           $ mirror input
XNF1  flat_mirror   gate          flat1         VSS           sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=20   as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ about 40 nA
XNF2  flat1         gate          flat2         VSS           sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=20   as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ about 40 nA
XNF3  flat2         gate          flat3         VSS           sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=20   as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ about 40 nA
XNFR  flat3         ready_n       flat_enable   VSS           sky130_fd_pr__nfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ off once READY is high
XNFH  flat_enable   headroom      VSS           VSS           sky130_fd_pr__nfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ off without headroom
XPFO  timer         flat_mirror   VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=15   as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ about 1 nA into the timer
XPTU  timer_feed    VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=20   as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ small unit share
XPTS  timer         headroom_n    timer_feed    VREC          sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1    as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ switch

* timer
XCT   timer         VSS                                       sky130_fd_pr__cap_mim_m3_1    W=20    L=20                                                   $ 0.83 pF
XNTK  timer         kick_n        VSS           VSS           sky130_fd_pr__nfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ restart while kick is low
XNTH  timer         headroom_n    VSS           VSS           sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1    as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ restart without headroom
XPKI  kick_n        kick          VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=1    as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ logic
XNKI  kick_n        kick          VSS           VSS           sky130_fd_pr__nfet_g5v0d10v5  W=0.42  L=1    as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ logic

* output
* The first inverter is starved to one unit because the timer crosses its
* threshold slowly. XNI1 is wide so that it trips deep in weak inversion,
* near 0.5 V at tt. Its threshold then falls with temperature and with the
* unit, which shortens the timer at ss, 70 C against tt, and the timer
* capacitor sets the delay at tt. Three more stages give READY a
* sharp edge, which the amplifier answers within a microsecond by kicking
* VREF.
XPIS  starve        VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=15   as=0.58   ad=0.58   ps=4.58   pd=4.58           $ crowbar limit, unit
XPI1  ready_n       timer         starve        VREC          sky130_fd_pr__pfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ logic
XNI1  ready_n       timer         VSS           VSS           sky130_fd_pr__nfet_g5v0d10v5  W=4     L=1    as=1.16   ad=1.16   ps=8.58   pd=8.58           $ threshold near 0.5 V
XPH   ready_n       kick          VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ holds READY low before VBP exists

* READY must start low on every ramp, because the amplifier lets its hold go
* when READY rises. A field gap of a millisecond leaves the timer near 0.5 V,
* which XNI1 reads as high while V_rec is below about 1 V, so ready_n is
* coupled to VREC.
XCR   ready_n       VREC                                      sky130_fd_pr__cap_mim_m3_1    W=3.5   L=4.6                                                  $ about 35 fF, ready_n follows the ramp
XPI2  ready_a       ready_n       VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ logic
XNI2  ready_a       ready_n       VSS           VSS           sky130_fd_pr__nfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ logic
XPI3  ready_b       ready_a       VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ logic
XNI3  ready_b       ready_a       VSS           VSS           sky130_fd_pr__nfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ logic
XPI4  READY         ready_b       VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ logic
XNI4  READY         ready_b       VSS           VSS           sky130_fd_pr__nfet_g5v0d10v5  W=1     L=1    as=0.29   ad=0.29   ps=2.58   pd=2.58           $ logic

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------

* Kick stays low while the loop is dead and injects into the diode and the
* cascode bias. The capacitor keeps kick low on a fast ramp, against the gate
* coupling of the injectors. Once the loop conducts, XPK pulls kick to VREC
* and cuts the injection to leakage. Only XPK lifts kick, so nothing but the
* reference's own current can end the start-up. At 7.5 units it ends the
* injection soon, and it also keeps kick with V_rec when V_rec rises by 1 V
* in 1 us.
XPK   kick          VBP           VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=2     L=2    as=0.58   ad=0.58   ps=4.58   pd=4.58           $ release, 7.5 units
XCK   kick          VSS                                       sky130_fd_pr__cap_mim_m3_1    W=10    L=10                                                   $ holds kick at 0.1 VREC
* XNK must leak more than XPK while every bias is off on a slow ramp, when
* VBP sits only tens of mV below VREC, or kick drifts up to V_rec at 70 C and
* the start-up waits for leakage.
XNK   kick          VSS           VSS           VSS           sky130_fd_pr__nfet_g5v0d10v5  W=1.68  L=0.8  nf=4   as=0.2436 ad=0.3654 ps=1.16   pd=2.58    $ four fingers, leakage only
XPS1  diode         kick          VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=20   as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ injection under 1 uA at 2.2 V
XPS2  bias          kick          VREC          VREC          sky130_fd_pr__pfet_g5v0d10v5  W=0.42  L=20   as=0.1218 ad=0.1218 ps=1.42   pd=1.42           $ injection under 1 uA at 2.2 V

.ends rivclamp_ref
