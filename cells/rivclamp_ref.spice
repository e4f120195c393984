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
XPM1  VBP    VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ master, unit
XPM2  VBP    VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ master, unit
XPM3  VBP    VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ master, unit
XPM4  VBP    VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ master, unit
XPD   diode  VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ diode feed, unit

* --------------------------------------------------------------------------
* Master sink
* --------------------------------------------------------------------------

* The halving devices set the loop current, so the master sink copies the
* lower one. A 5 V cascode keeps V_rec off the thin-oxide copies, and its gate
* has its own diode bias because every core node is dead before start-up.
XPB   bias   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ bias feed, unit
XNBH  bias   bias   bias_low VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ 0.6 V at 2 nA
XNBL  bias_low bias_low VSS VSS   sky130_fd_pr__nfet_01v8_lvt  W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ lifts bias to 0.9 V
XNC   VBP    bias   sink   VSS    sky130_fd_pr__nfet_g5v0d10v5 W=8    L=1   as=2.32   ad=2.32   ps=16.58  pd=16.58   $ sink held near 0.4 V
XNM1  sink   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNM2  sink   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNM3  sink   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNM4  sink   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNM5  sink   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNM6  sink   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNM7  sink   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNM8  sink   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy

* --------------------------------------------------------------------------
* CTAT core
* --------------------------------------------------------------------------

* The diode current is mostly sidewall, so ps and pd follow the drawn
* one-finger device. Its n-well is tied to VSS and must stay apart from the
* wells at VREC.
XDD   diode  diode  diode  VSS    sky130_fd_pr__pfet_01v8      W=1    L=0.5 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ junction diode, 0.47 V at 1 nA

* halving pair, each in its own p-well
XNH1  diode  diode  half   half   sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ sets loop current at V_D/2
XNH2  half   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ sets loop current at V_D/2

* --------------------------------------------------------------------------
* Differential PTAT stage
* --------------------------------------------------------------------------

* Offset buffer: the pair runs at a current ratio fixed by its own mirror and
* the self-cascode load, so ptat - half = n V_T ln(X) with X near 130. Thick
* oxide is used because the thin-oxide pairs drifted out of weak inversion
* over temperature. Both halves of the pair share one n-well tied to tail.
XPT1  tail   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ tail, 6 units
XPT2  tail   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ tail, 6 units
XPT3  tail   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ tail, 6 units
XPT4  tail   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ tail, 6 units
XPT5  tail   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ tail, 6 units
XPT6  tail   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ tail, 6 units
XPA3  mirror half   tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=8    L=1   as=2.32   ad=2.32   ps=16.58  pd=16.58   $ dense input, one finger
XPA4  ptat   ptat   tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=320  L=1   nf=40 as=49.3 ad=46.4 ps=366 pd=348 $ sparse output, 40 fingers
XNAM  mirror mirror VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=4    L=4   as=1.16   ad=1.16   ps=8.58   pd=8.58    $ load mirror in
XNAO  ptat   mirror VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=4    L=4   as=1.16   ad=1.16   ps=8.58   pd=8.58    $ load mirror out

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
XPG1  gate   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ self-cascode top, unit
XPG2  gate   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ self-cascode top, unit
XPY1  VREF   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ injection, unit
XPY2  VREF   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ injection, unit
XPY3  VREF   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ injection, unit
XPY4  VREF   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ injection, unit
XPY5  VREF   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ injection, unit
XPY6  VREF   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ injection, unit
XNB1  VREF   gate   stack1 ptat   sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ first bottom stack
XNB2  stack1 gate   stack2 ptat   sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ first bottom stack
XNB3  stack2 gate   stack3 ptat   sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ first bottom stack
XNB4  stack3 gate   ptat   ptat   sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ first bottom stack
XNB5  VREF   gate   stack5 ptat   sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ second bottom stack
XNB6  stack5 gate   stack6 ptat   sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ second bottom stack
XNB7  stack6 gate   stack7 ptat   sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ second bottom stack
XNB8  stack7 gate   ptat   ptat   sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ second bottom stack
XNT   gate   gate   VREF   VREF   sky130_fd_pr__nfet_g5v0d10v5 W=44   L=2   nf=22 as=7.0  ad=6.4  ps=75  pd=70  $ sparse top, 22 fingers, sets V_ref

* ptat return
* The bottom returns 8 units into ptat, where the load mirror takes only the
* tail split. Eight halving copies sink the 4 units added to the stage, so
* the pair keeps its 5 to 1 split.
XNP1  ptat   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNP2  ptat   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNP3  ptat   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNP4  ptat   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNP5  ptat   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNP6  ptat   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNP7  ptat   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy
XNP8  ptat   half   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  W=3    L=2   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ halving unit copy

* VREF hold capacitor
* The amplifier kicks VREF by 20 to 30 fC when its hold is released and when
* its turn-off comparator starts. Against its own 1 pF that was 1.5 to 2 %,
* which the reference needed 30 us to recover at ss, -20 C. With 2 pF more
* the kicks stay inside 1 %, and the doubled stage current keeps the node
* settling as fast as before.
XCV   VREF   VSS    sky130_fd_pr__cap_mim_m3_1 W=31 L=31                                                                $ 2 pF

* --------------------------------------------------------------------------
* Ready flag
* --------------------------------------------------------------------------

* One mirror unit against 1.5 halving copies charges the sense capacitor, so
* READY waits for the loop current and then for the capacitor. The first
* inverter is starved to one unit because sense crosses its threshold slowly.
XPR   sense  VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ comparator source, unit
XNRC  sense  bias   sense_low VSS sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1   as=1.16   ad=1.16   ps=8.58   pd=8.58    $ cascode for the thin copy
XNR   sense_low half VSS   VSS    sky130_fd_pr__nfet_01v8_lvt  W=4.5  L=2   as=1.31   ad=1.31   ps=9.58   pd=9.58    $ 1.5 halving copies
XCRD  sense  VSS    sky130_fd_pr__cap_mim_m3_1 W=5  L=5                                                                 $ delay, 50 fF
XPIS  starve VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ crowbar limit, unit
XPI1  sense_n sense starve VREC   sky130_fd_pr__pfet_g5v0d10v5 W=1    L=1   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ logic
XNI1  sense_n sense VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4   as=0.12   ad=0.12   ps=1.42   pd=1.42    $ threshold near 0.65 V
XPI2  READY  sense_n VREC  VREC   sky130_fd_pr__pfet_g5v0d10v5 W=1    L=1   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ logic
XNI2  READY  sense_n VSS   VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=1   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ logic

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------

* Kick stays low while the loop is dead and injects into the diode and the
* cascode bias. It also holds READY low, because sense_n has no pull-up
* until VBP conducts and READY glitched high at 70 C without it. A mirror unit pulls kick to VREC once the loop conducts, which
* cuts the injection to leakage. The capacitor keeps kick low on a fast ramp,
* against the gate coupling of the injectors.
XPK   kick   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=15  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ release, unit
XCK   kick   VSS    sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                                $ holds kick at 0.1 VREC
XNK   kick   VSS    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4   as=0.12   ad=0.12   ps=1.42   pd=1.42    $ leakage discharge only
XPS1  diode  kick   VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20  as=0.12   ad=0.12   ps=1.42   pd=1.42    $ injection under 1 uA at 2.2 V
XPS2  bias   kick   VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20  as=0.12   ad=0.12   ps=1.42   pd=1.42    $ injection under 1 uA at 2.2 V
XPS3  hold   kick   VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20  as=0.12   ad=0.12   ps=1.42   pd=1.42    $ injection under 1 uA at 2.2 V
XNHD  hold   hold   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=1   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ clamps hold
XNRH  sense  hold   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=1   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ keeps READY low during kick
XPH   sense_n kick  VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=1    L=1   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ drives sense_n before VBP exists

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Cw_diode  diode  VSS  2f   $ estimated wire load
Cw_half   half   VSS  4f   $ estimated wire load
Cw_ptat   ptat   VSS  3f   $ estimated wire load
Cw_gate   gate   VSS  2f   $ estimated wire load
Cw_vref   VREF   VSS  3f   $ estimated wire load

.ends rivclamp_ref
