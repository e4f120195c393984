* ==========================================================================
* rivclamp_amp.spice   two-stage Miller error amplifier for the shunt
* ==========================================================================

.subckt rivclamp_amp VREC VREF VFB VBP READY GATE VSS

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

* tail, two units
XMT1   tail   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMT2   tail   VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit

* NMOS bias
XMNU   nbias  VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMNB   nbias  nbias  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ 0.68 V at 10 nA

* --------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------

* input pair, VFB side drives X
XM1A   x      VFB    tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=3    L=4   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ 36 um2 per side for offset
XM1B   x      VFB    tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=3    L=4   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ 36 um2 per side for offset
XM1C   x      VFB    tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=3    L=4   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ 36 um2 per side for offset
XM2A   n2     VREF   tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=3    L=4   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ 36 um2 per side for offset
XM2B   n2     VREF   tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=3    L=4   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ 36 um2 per side for offset
XM2C   n2     VREF   tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=3    L=4   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ 36 um2 per side for offset

* A fourth unit on the VREF side sinks the keeper current at balance, so the
* keeper adds no offset while the tail has headroom.
XM2D   n2     VREF   tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=3    L=4   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ cancels keeper

* Sense pair on the same tail, one more copy of the input unit per side. Its
* small diode follows the VREF side faster than the main mirror node, and the
* VFB-side copy only keeps the split symmetric.
XM1S   VSS    VFB    tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=3    L=4   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ input unit
XM2S   n2s    VREF   tail   tail   sky130_fd_pr__pfet_g5v0d10v5 W=3    L=4   as=0.87   ad=0.87   ps=6.58   pd=6.58    $ input unit
XMN2S  n2s    n2s    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ small for speed

* Self-cascode load. Each branch is a long bottom device under a top device
* of 16 times its W/L, which holds the bottom at about 0.1 V of drain with no
* cascode bias current.
XM3TA  n2     n2     n3     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2   as=1.16   ad=1.16   ps=8.58   pd=8.58    $ 16x bottom W/L
XM3TB  n2     n2     n3     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2   as=1.16   ad=1.16   ps=8.58   pd=8.58    $ 16x bottom W/L
XM3BA  n3     n2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ long for matching
XM3BB  n3     n2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ long for matching
XM4TA  x      n2     n4     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2   as=1.16   ad=1.16   ps=8.58   pd=8.58    $ matches M3T
XM4TB  x      n2     n4     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2   as=1.16   ad=1.16   ps=8.58   pd=8.58    $ matches M3T
XM4BA  n4     n2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ matches M3B
XM4BB  n4     n2     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=8   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ matches M3B

* --------------------------------------------------------------------------
* Adaptive tail boost
* --------------------------------------------------------------------------

* Node boost compares three times the VREF-side sense current with one unit
* plus half the boost, so it trips when the VREF side (five input units
* against four) carries 5/6 of the whole tail. The trip point is a ratio,
* so the boost never holds itself on near balance.
XM9A   boost  n2s    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ copy of MN2S
XM9B   boost  n2s    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ copy of MN2S
XM9C   boost  n2s    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ copy of MN2S
XMBU   boost  VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMBS   boost  boost  VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=1    L=2   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ boost copy
XMB1   tail   boost  VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=1    L=2   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ twice MBS
XMB2   tail   boost  VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=1    L=2   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ twice MBS
XMBH   boost  run    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ boost off during hold

* --------------------------------------------------------------------------
* Second stage and compensation
* --------------------------------------------------------------------------

XMP2   GATE   x      src2   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=10   L=1   as=2.9    ad=2.9    ps=20.58  pd=20.58   $ 1 uA at 1.0 V
XMPS   src2   cut    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=10   L=0.5 as=2.9    ad=2.9    ps=20.58  pd=20.58   $ switch, 2 kOhm against 36 kOhm of 1/gm2
XMNK   GATE   nbias  sink   VSS    sky130_fd_pr__nfet_g5v0d10v5 W=50   L=1   as=14.5   ad=14.5   ps=100.58 pd=100.58  $ about 1 uA sink

* The sink is cut during the hold. Under a strong field the reference starts
* near 3 V and nbias overshoots to about 0.9 V, so MNK would take the coarse
* clamp's current and V_rec would rise past 3 V.
XMNS   sink   run    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=4    L=0.5 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ switch, mV drop at 1 uA
XCC    x      zero   sky130_fd_pr__cap_mim_m3_1 W=27 L=27                                                          $ 1.5 pF, 50 deg at 10 uA at ff, -20 C
XRZ    zero   GATE   VSS    sky130_fd_pr__res_high_po_0p35 L=40                                                  $ 41 kOhm near 1/gm2

* --------------------------------------------------------------------------
* Idle clamp on X
* --------------------------------------------------------------------------

* MR copies MP2 at one unit, and MC caps X one MD drop above rep2, so X
* rests near the level where MP2 carries a few nA. MC is cut during the hold
* so that it does not fight the pull-up on X.
XMR    rep1   rep1   VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=10   L=1   as=2.9    ad=2.9    ps=20.58  pd=20.58   $ replica of MP2
XMD    rep2   rep2   rep1   rep1   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=2   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ matches MC
XMNR   rep2   nbias  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ copy of MNB
XMC    clamp  rep2   x      x      sky130_fd_pr__pfet_g5v0d10v5 W=2    L=2   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ matches MD
XMSC   clamp  run    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5 as=0.29   ad=0.29   ps=2.58   pd=2.58    $ switch

* Keeper of about 2 nA into X. Below about 1.4 V the tail has no headroom
* and nothing else holds X up, so MP2 would turn fully on.
XMK1   keep1  VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMK2   keep2  VBP    keep1  VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMK3   keep3  VBP    keep2  VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMK4   x      VBP    keep3  VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit

* --------------------------------------------------------------------------
* Fast turn-off
* --------------------------------------------------------------------------

* A comparator that runs only while GATE is high raises node off when the
* VFB side carries four times the VREF side. At idle GATE is at VSS, so only
* the bias unit MFP runs here. The trip lies about 75 mV of VFB below VREF
* at tt (60 mV at ss, -20 C, 90 mV at ff, 70 C). The dip after READY reaches
* 50 mV and the dip after a restart from idle 35 mV, so only a drop of V_rec
* by about 200 mV trips it, and the restart that follows cannot trip it again.
* Node off pulls GATE down, cuts MP2 off VREC through MPS and lifts X through
* MXU into the idle clamp, so the loop restarts from idle and nothing fights
* the pull-down. A lift straight from VREC, gated by GATE, overran the clamp
* on a slow trip and left X 0.6 V above idle, and the restart from there ran
* as a relaxation cycle between 1.8 and 2.3 V.
XMNE   enb    GATE   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=4    L=0.5 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ senses GATE over 0.5 V
XMEP   enb    VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMFT   ctail  enb    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=10  as=0.58   ad=0.58   ps=4.58   pd=4.58    $ about 1.3 uA, trip within 0.3 us
* MFK holds ctail near its working level while the comparator is off. The
* tail used to jump by 1.25 V when GATE passed 0.5 V, and the gate charge of
* MFB kicked VREF by 1 % at ss, -20 C, after READY.
XMFK   ctail  VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMFA   off    VFB    ctail  ctail  sky130_fd_pr__pfet_g5v0d10v5 W=10   L=1   as=2.9    ad=2.9    ps=20.58  pd=20.58   $ low VSG for headroom
XMFB   fd     VREF   ctail  ctail  sky130_fd_pr__pfet_g5v0d10v5 W=10   L=1   as=2.9    ad=2.9    ps=20.58  pd=20.58   $ low VSG for headroom
XMFN   fd     fd     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=2    L=8   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ comparator load, 16 um2 for matching
XMFM1  off    fd     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=2    L=8   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ copy of MFN
XMFM2  off    fd     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=2    L=8   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ copy of MFN
XMFM3  off    fd     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=2    L=8   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ copy of MFN
XMFM4  off    fd     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=2    L=8   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ copy of MFN
XMFR   off    nbias  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4   as=0.58   ad=0.58   ps=4.58   pd=4.58    $ releases off once GATE is low

* MFP keeps the load mirror biased while the comparator is off. Without it
* the four gates on fd lag the tail when GATE rises, and off rose to 0.68 V
* at the end of a step from idle.
XMFP   fd     VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMGD   GATE   off    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=4    L=0.5 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ beats the kick through C_c

* off inverted twice
* MPS takes its gate from the second inverter, not from off. Its gate
* capacitance coupled the 5 V/us rise of a strong field into off and held
* GATE down against the coarse clamp, and V_rec reached 3.22 V at ff, 70 C.
XMEU   offb   off    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum
XME1   offb   off    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=2    L=0.5 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ logic
XMUP   cut    offb   VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum
XMUN   cut    offb   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum
XMXU   x      offb   VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=1    L=20  as=0.29   ad=0.29   ps=2.58   pd=2.58    $ about 0.5 uA, which MC sinks near idle

* --------------------------------------------------------------------------
* Hold
* --------------------------------------------------------------------------

* The hold is asserted while READY is low and also while the first stage has
* no headroom. Below that level nothing in the amplifier can lift X, so a shunt
* that has pulled V_rec down would otherwise stay on with GATE near VREC.

* READY inverter
XMIP   readyb READY  VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum
XMIN   readyb READY  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum

* headroom sense
* A copy of the input stack on one reference unit. Node starve rises when the
* copy can no longer carry half a unit, which happens at about the same V_rec
* as the tail of the pair. With the reference dead, READY is low as well.
XMSU   stail  VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMSR   sdiode VREF   stail  stail  sky130_fd_pr__pfet_g5v0d10v5 W=12   L=4   as=3.48   ad=3.48   ps=24.58  pd=24.58   $ four input units
XMSN   sdiode sdiode VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ sense load
XMSM   starve sdiode VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ copy of MSN
XMSP1  spull  VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMSP2  starve VBP    spull  VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ two in series, about half a unit

* run, NOR of readyb and starve
XMRP1  run1   readyb VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum
XMRP2  run    starve run1   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum
XMRN1  run    readyb VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum
XMRN2  run    starve VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum
XMHP   hold   run    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum
XMHN   hold   run    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum

* X to VREC
XMHX   x      run    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=0.5 as=0.58   ad=0.58   ps=4.58   pd=4.58    $ beats M4 under boost

* GATE to VSS through R_z
* X ramps with VREC during the hold, and C_c then pushes about C_c*dV/dt into
* GATE. Grounding the C_c end of R_z sinks that current before it reaches
* GATE and leaves a 41 kOhm pull-down that the coarse clamp can still beat.
XMHZ   zero   hold   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=10   L=0.5 as=2.9    ad=2.9    ps=20.58  pd=20.58   $ 1/20 of the shunt W/L, so the shunt stays under 5 uA before it turns on

* --------------------------------------------------------------------------
* Coarse clamp
* --------------------------------------------------------------------------

* Two thick NMOS drops from VREC to VSS sense V_rec, and their current is
* mirrored twelve times into GATE while READY is low. GATE is kept out of the
* sensing path because the shunt threshold and two stacked thick PMOS
* thresholds all rise at ss, -20 C, where that clamp held V_rec at 3.41 V.
XMCS   coarse1 late    VREC    VREC    sky130_fd_pr__pfet_g5v0d10v5 W=4    L=0.5 as=1.16   ad=1.16   ps=8.58   pd=8.58    $ switch
XMCD1  coarse1 coarse1 coarse2 coarse2 sky130_fd_pr__nfet_g5v0d10v5 W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ own p-well, 2.72 V at ss, -20 C
XMCD2  coarse2 coarse2 VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5 W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ matches MCD1
XMCM   coarse3 coarse2 VSS     VSS     sky130_fd_pr__nfet_g5v0d10v5 W=1    L=4   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ copy of MCD2
XMCP   coarse3 coarse3 VREC    VREC    sky130_fd_pr__pfet_g5v0d10v5 W=1    L=1   as=0.29   ad=0.29   ps=2.58   pd=2.58    $ mirror unit
XMCO   GATE    coarse3 VREC    VREC    sky130_fd_pr__pfet_g5v0d10v5 W=12   L=1   as=3.48   ad=3.48   ps=24.58  pd=24.58   $ 12 units, shunt at 5 uA from 2.30 V at ff, 70 C

* release delay
* Node late follows READY up through one reference unit, so the clamp lets go
* 0.2 to 2 us after the hold, once X has turned MP2 on. Releasing both
* together let GATE fall by 0.3 V or more and V_rec jump by 0.17 V.
XMLU   late1  VBP    VREC   VREC   sky130_fd_pr__pfet_g5v0d10v5 W=6    L=5   as=1.74   ad=1.74   ps=12.58  pd=12.58   $ reference unit
XMLP   late   readyb late1  VREC   sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum
XMLN   late   readyb VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1   as=0.1218 ad=0.1218 ps=1.42   pd=1.42    $ minimum

* --------------------------------------------------------------------------
* Reference filter
* --------------------------------------------------------------------------

* The input gates couple VREF to the tails, which swing by a volt when the
* boost trips or V_rec falls. Without this capacitor VREF dropped by 0.2 to
* 0.4 V at such an edge, and the amplifier then drove the shunt until V_rec
* collapsed.
XCREF  VREF   VSS    sky130_fd_pr__cap_mim_m3_1 W=22 L=22                                                          $ 1 pF

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Cw_x      x      VSS  5f   $ estimated wire load
Cw_tail   tail   VSS  3f   $ estimated wire load
Cw_n2     n2     VSS  3f   $ estimated wire load
Cw_boost  boost  VSS  2f   $ estimated wire load
Cw_off    off    VSS  2f   $ estimated wire load
Cw_offb   offb   VSS  2f   $ estimated wire load
Cw_rep2   rep2   VSS  2f   $ estimated wire load
Cw_n2s    n2s    VSS  2f   $ estimated wire load
Cw_ctail  ctail  VSS  2f   $ estimated wire load
Cw_enb    enb    VSS  2f   $ estimated wire load
Cw_nbias  nbias  VSS  3f   $ estimated wire load
Cw_starve starve VSS  2f   $ estimated wire load
Cw_stail  stail  VSS  2f   $ estimated wire load
Cw_run    run    VSS  2f   $ estimated wire load
Cw_hold   hold   VSS  2f   $ estimated wire load
Cw_late   late   VSS  2f   $ estimated wire load
Cw_sink   sink   VSS  2f   $ estimated wire load
Cw_src2   src2   VSS  2f   $ estimated wire load
Cw_cut    cut    VSS  2f   $ estimated wire load

.ends rivclamp_amp
