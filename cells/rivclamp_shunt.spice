* ----------------------------------------------------------------------------
* rivclamp_shunt.spice  g5v0d10v5 shunt NMOS
* ----------------------------------------------------------------------------

.subckt rivclamp_shunt VCLAMP GATE VSS

* 20 fingers of 10 um: 2 mA at V_GS = 1.09 V (ss, -20 C), 0.15 nA off at tt
* L = 0.5 um keeps g_m at 10 uA near 0.18 mS, same as L = 1 um at half the area
XM1 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=20
+ as=2.9 ad=2.9 ps=20.58 pd=20.58

.ends rivclamp_shunt
