* ----------------------------------------------------------------------------
* rivclamp_shunt.spice  g5v0d10v5 shunt NMOS
* ----------------------------------------------------------------------------

.subckt rivclamp_shunt VCLAMP GATE VSS

* 20 fingers of 10 um: 2 mA at V_GS = 1.09 V (ss, -20 C), 0.15 nA off at tt
* L = 0.5 um keeps g_m at 10 uA near 0.18 mS, same as L = 1 um at half the area
* Each finger is its own instance, so that every finger draws its own mismatch.
XM01 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM02 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM03 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM04 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM05 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM06 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM07 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM08 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM09 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM10 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM11 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM12 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM13 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM14 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM15 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM16 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM17 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM18 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM19 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM20 VCLAMP GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

.ends rivclamp_shunt
