* ----------------------------------------------------------------------------
* rivclamp_sampler.spice  trimmed diode-stack sampler of V_rec
* ----------------------------------------------------------------------------

.subckt rivclamp_sampler VREC VSAMP TRIM0 TRIM1 TRIM2 TRIM3 VSS

* Eight units in weak inversion, three of them below the tap. Every finger is
* the same W=5 L=0.5 nfet_01v8_lvt, so unit widths are finger counts, and each
* unit sits in its own p-well with body on source. At code 8 the lower units
* hold 21, 4 and 17 fingers against 17 in each upper unit, which puts V_Lim
* 72 mV under 8/3 of VSAMP at 27 C. That offset is PTAT. Each code adds
* ln(1.53) to the summed log width of the lower units, about 25 mV of V_Lim.
*
* L is 0.5 um, not 1 um or more: 2 nA at ss, -20 C needs 85 um of width in
* every upper unit at 0.25 V, and twice the gate area would not fit the
* sampler's 1,200 um2.
*
* Fingers share 0.28 um contacted strips, and each carries half of the strip
* on either side. Switches sit on the source side of their fingers, so TRIM
* high gives them at least 1.2 V of gate drive at V_Lim.

* ----------------------------------------------------------------------------
* Trim unit A, VSS to tap1: TRIM1 x2.33, TRIM3 x3.5
* ----------------------------------------------------------------------------
XA00     tap1    tap1    VSS     VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ base, 6 fingers
XA01     tap1    tap1    VSS     VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA02     tap1    tap1    VSS     VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA03     tap1    tap1    VSS     VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA04     tap1    tap1    VSS     VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA05     tap1    tap1    VSS     VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA06     tap1    tap1    a_s1    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ TRIM1 group, 6 to 14
XA07     tap1    tap1    a_s1    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA08     tap1    tap1    a_s1    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA09     tap1    tap1    a_s1    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA10     tap1    tap1    a_s1    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA11     tap1    tap1    a_s1    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA12     tap1    tap1    a_s1    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA13     tap1    tap1    a_s1    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA14     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ TRIM3 group, 6 to 21
XA15     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA16     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA17     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA18     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA19     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA20     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA21     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA22     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA23     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA24     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA25     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA26     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA27     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA28     tap1    tap1    a_s3    VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA29     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ TRIM1 and TRIM3, 21 to 50 with both
XA30     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA31     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA32     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA33     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA34     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA35     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA36     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA37     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA38     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA39     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA40     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA41     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA42     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA43     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA44     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA45     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA46     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA47     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA48     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XA49     tap1    tap1    a_s13   VSS    sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28

XSA1     a_s1    TRIM1   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5   W=1  L=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58  $ source switch
XSA3     a_s3    TRIM3   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5   W=1  L=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58
XSA13a   a_s13   TRIM1   a_m13   VSS    sky130_fd_pr__nfet_g5v0d10v5   W=1  L=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58  $ series pair, on for both bits
XSA13b   a_m13   TRIM3   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5   W=1  L=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Trim unit B, tap1 to tap2: TRIM0 x1.5, TRIM2 x5.5
* ----------------------------------------------------------------------------
XB00     tap2    tap2    tap1    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ base, 4 fingers
XB01     tap2    tap2    tap1    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB02     tap2    tap2    tap1    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB03     tap2    tap2    tap1    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB04     tap2    tap2    b_s0    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ TRIM0 group, 4 to 6
XB05     tap2    tap2    b_s0    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB06     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ TRIM2 group, 4 to 22
XB07     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB08     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB09     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB10     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB11     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB12     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB13     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB14     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB15     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB16     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB17     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB18     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB19     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB20     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB21     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB22     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB23     tap2    tap2    b_s2    tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB24     tap2    tap2    b_s02   tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ TRIM0 and TRIM2, 22 to 33 with both
XB25     tap2    tap2    b_s02   tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB26     tap2    tap2    b_s02   tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB27     tap2    tap2    b_s02   tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB28     tap2    tap2    b_s02   tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB29     tap2    tap2    b_s02   tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB30     tap2    tap2    b_s02   tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB31     tap2    tap2    b_s02   tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XB32     tap2    tap2    b_s02   tap1   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28

XSB0     b_s0    TRIM0   tap1    tap1   sky130_fd_pr__nfet_g5v0d10v5   W=1  L=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58  $ source switch, nA through it
XSB2     b_s2    TRIM2   tap1    tap1   sky130_fd_pr__nfet_g5v0d10v5   W=1  L=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58
XSB02a   b_s02   TRIM0   b_m02   tap1   sky130_fd_pr__nfet_g5v0d10v5   W=1  L=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58  $ series pair, on for both bits
XSB02b   b_m02   TRIM2   tap1    tap1   sky130_fd_pr__nfet_g5v0d10v5   W=1  L=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Trim unit C, tap2 to VSAMP: TRIM3 x8.5
* ----------------------------------------------------------------------------
XC00     VSAMP   VSAMP   tap2    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ base, 2 fingers
XC01     VSAMP   VSAMP   tap2    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC02     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ TRIM3 group, 2 to 17
XC03     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC04     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC05     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC06     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC07     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC08     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC09     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC10     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC11     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC12     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC13     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC14     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC15     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XC16     VSAMP   VSAMP   c_s3    tap2   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28

XSC3     c_s3    TRIM3   tap2    tap2   sky130_fd_pr__nfet_g5v0d10v5   W=1  L=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58  $ source switch

* ----------------------------------------------------------------------------
* Upper units, VSAMP to VREC
* ----------------------------------------------------------------------------
XU1_00   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ 17 fingers, 2 nA at ss, -20 C and 2.0 V
XU1_01   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_02   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_03   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_04   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_05   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_06   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_07   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_08   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_09   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_10   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_11   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_12   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_13   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_14   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_15   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU1_16   tap4    tap4    VSAMP   VSAMP  sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28

XU2_00   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ same unit
XU2_01   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_02   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_03   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_04   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_05   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_06   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_07   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_08   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_09   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_10   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_11   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_12   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_13   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_14   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_15   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU2_16   tap5    tap5    tap4    tap4   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28

XU3_00   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ same unit
XU3_01   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_02   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_03   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_04   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_05   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_06   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_07   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_08   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_09   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_10   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_11   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_12   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_13   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_14   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_15   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU3_16   tap6    tap6    tap5    tap5   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28

XU4_00   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ same unit
XU4_01   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_02   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_03   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_04   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_05   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_06   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_07   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_08   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_09   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_10   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_11   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_12   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_13   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_14   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_15   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU4_16   tap7    tap7    tap6    tap6   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28

XU5_00   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28  $ same unit
XU5_01   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_02   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_03   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_04   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_05   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_06   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_07   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_08   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_09   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_10   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_11   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_12   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_13   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_14   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_15   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28
XU5_16   VREC    VREC    tap7    tap7   sky130_fd_pr__nfet_01v8_lvt   W=5  L=0.5  as=0.7  ad=0.7  ps=5.28 pd=5.28

* ----------------------------------------------------------------------------
* Capacitive divider
* ----------------------------------------------------------------------------
* Fixed at the incremental ratio of the stack, 0.377 at code 8, which moves
* by under 0.003 over the codes because each unit in weak inversion has a
* conductance of I/(n V_T) whatever its width. VSAMP is on the top plates, so
* the bottom plates and their substrate capacitance sit on VREC and VSS.

XCT      VSAMP   VREC    sky130_fd_pr__cap_mim_m3_1  W=21   L=21    $ upper arm, 0.9 pF
XCB      VSAMP   VSS     sky130_fd_pr__cap_mim_m3_1  W=28.3 L=28.3  $ lower arm, ratio 0.377 with the junctions

.ends rivclamp_sampler
