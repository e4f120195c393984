* ----------------------------------------------------------------------------
* rivclamp_sampler.spice  trimmed diode-stack sampler of V_rec
* ----------------------------------------------------------------------------

.subckt rivclamp_sampler VREC VSAMP TRIM0 TRIM1 TRIM2 TRIM3 VSS

* --------------------------------------------------------------------------
* Trim units, VSS to VSAMP
* --------------------------------------------------------------------------
* Every unit sits in its own p-well with body on source. The extra fingers
* keep their gates on the unit top whatever the code, and only their drains
* are switched, so the stack capacitance does not change with the code.

* plain bottom unit, sets 5 of 13 with the trim units
XB9a  tap0    tap0   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XB9b  tap0    tap0   VSS     VSS   sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half

* unit 0, width x1.443 with TRIM0
XB0a  tap1    tap1   tap0    tap0  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half, 2 nA at ss -20 C and 2.0 V
XB0b  tap1    tap1   tap0    tap0  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XS0   tap1    TRIM0  finger0 tap0  sky130_fd_pr__nfet_g5v0d10v5  W=4    L=0.5 as=1.16  ad=1.16  ps=8.58    pd=8.58     $ drain-side switch, low drop at 1 uA
XE0   finger0 tap1   tap0    tap0  sky130_fd_pr__nfet_01v8_lvt   W=692  L=0.5 as=200.7 ad=200.7 ps=1384.58 pd=1384.58  $ 0.443 of a unit

* unit 1, width x2.083 with TRIM1
XB1a  tap2    tap2   tap1    tap1  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XB1b  tap2    tap2   tap1    tap1  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XS1   tap2    TRIM1  finger1 tap1  sky130_fd_pr__nfet_g5v0d10v5  W=4    L=0.5 as=1.16  ad=1.16  ps=8.58    pd=8.58     $ drain-side switch
XE1a  finger1 tap2   tap1    tap1  sky130_fd_pr__nfet_01v8_lvt   W=845  L=0.5 as=245.0 ad=245.0 ps=1690.58 pd=1690.58  $ 1.083 of a unit in two
XE1b  finger1 tap2   tap1    tap1  sky130_fd_pr__nfet_01v8_lvt   W=845  L=0.5 as=245.0 ad=245.0 ps=1690.58 pd=1690.58  $ second half

* unit 2, width x4.333 with TRIM2
XB2a  tap3    tap3   tap2    tap2  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XB2b  tap3    tap3   tap2    tap2  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XS2   tap3    TRIM2  finger2 tap2  sky130_fd_pr__nfet_g5v0d10v5  W=4    L=0.5 as=1.16  ad=1.16  ps=8.58    pd=8.58     $ drain-side switch
XE2a  finger2 tap3   tap2    tap2  sky130_fd_pr__nfet_01v8_lvt   W=650  L=0.5 as=188.5 ad=188.5 ps=1300.58 pd=1300.58  $ 3.333 of a unit in four
XE2ax finger2 tap3   tap2    tap2  sky130_fd_pr__nfet_01v8_lvt   W=650  L=0.5 as=188.5 ad=188.5 ps=1300.58 pd=1300.58  $ split for the model's width range
XE2b  finger2 tap3   tap2    tap2  sky130_fd_pr__nfet_01v8_lvt   W=650  L=0.5 as=188.5 ad=188.5 ps=1300.58 pd=1300.58  $ second quarter
XE2bx finger2 tap3   tap2    tap2  sky130_fd_pr__nfet_01v8_lvt   W=650  L=0.5 as=188.5 ad=188.5 ps=1300.58 pd=1300.58  $ split for the model's width range
XE2c  finger2 tap3   tap2    tap2  sky130_fd_pr__nfet_01v8_lvt   W=650  L=0.5 as=188.5 ad=188.5 ps=1300.58 pd=1300.58  $ third quarter
XE2cx finger2 tap3   tap2    tap2  sky130_fd_pr__nfet_01v8_lvt   W=650  L=0.5 as=188.5 ad=188.5 ps=1300.58 pd=1300.58  $ split for the model's width range
XE2d  finger2 tap3   tap2    tap2  sky130_fd_pr__nfet_01v8_lvt   W=650  L=0.5 as=188.5 ad=188.5 ps=1300.58 pd=1300.58  $ fourth quarter
XE2dx finger2 tap3   tap2    tap2  sky130_fd_pr__nfet_01v8_lvt   W=650  L=0.5 as=188.5 ad=188.5 ps=1300.58 pd=1300.58  $ split for the model's width range

* unit 3, width 1/18.75 of a unit, full unit with TRIM3
XB3   VSAMP   VSAMP  tap3    tap3  sky130_fd_pr__nfet_01v8_lvt   W=83   L=0.5 as=24.1 ad=24.1 ps=166.58 pd=166.58   $ 1/r^8, code 8 cancels
XS3   VSAMP   TRIM3  finger3 tap3  sky130_fd_pr__nfet_g5v0d10v5  W=4    L=0.5 as=1.16  ad=1.16  ps=8.58    pd=8.58     $ drain-side switch
XE3a  finger3 VSAMP  tap3    tap3  sky130_fd_pr__nfet_01v8_lvt   W=738  L=0.5 as=214.0 ad=214.0 ps=1476.58 pd=1476.58  $ rest of a unit in two
XE3b  finger3 VSAMP  tap3    tap3  sky130_fd_pr__nfet_01v8_lvt   W=738  L=0.5 as=214.0 ad=214.0 ps=1476.58 pd=1476.58  $ second half

* --------------------------------------------------------------------------
* Upper units, VSAMP to VREC
* --------------------------------------------------------------------------

XU4a  tap5    tap5   VSAMP   VSAMP sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU4b  tap5    tap5   VSAMP   VSAMP sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU5a  tap6    tap6   tap5    tap5  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU5b  tap6    tap6   tap5    tap5  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU6a  tap7    tap7   tap6    tap6  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU6b  tap7    tap7   tap6    tap6  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU7a  tap8    tap8   tap7    tap7  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU7b  tap8    tap8   tap7    tap7  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU8a  tap9    tap9   tap8    tap8  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU8b  tap9    tap9   tap8    tap8  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU9a  tap10   tap10  tap9    tap9  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU9b  tap10   tap10  tap9    tap9  sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU10a tap11   tap11  tap10   tap10 sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU10b tap11   tap11  tap10   tap10 sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU11a VREC    VREC   tap11   tap11 sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half
XU11b VREC    VREC   tap11   tap11 sky130_fd_pr__nfet_01v8_lvt   W=780  L=0.5 as=226.2 ad=226.2 ps=1560.58 pd=1560.58  $ unit half

* --------------------------------------------------------------------------
* Capacitive divider
* --------------------------------------------------------------------------
* The divider is fixed and matched to the incremental ratio of the stack,
* which stays at 5/13 for every code because each unit in weak inversion has
* a conductance of I/(n V_T) whatever its width. The code moves only the DC
* level, so a switched bottom plate would add a code-dependent error.

XCT   VREC    VSAMP  sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2  $ 0.9 pF, 3.5x the upper stack
XCB   VSAMP   VSS    sky130_fd_pr__cap_mim_m3_1 W=26.8 L=26.8  $ 1.44 pF, sets 5/13 with the trim units

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Cw_vsamp  VSAMP  VSS  5f  $ estimated wire load
Cw_tap0   tap0   VSS  2f  $ estimated wire load
Cw_tap1   tap1   VSS  2f  $ estimated wire load
Cw_tap2   tap2   VSS  2f  $ estimated wire load
Cw_tap3   tap3   VSS  2f  $ estimated wire load

.ends rivclamp_sampler
