* tied-diode netlist in the form that Magic writes for the core
.subckt rivclamp_core VREC VREF VBP READY VSAMP TRIM0 TRIM1 TRIM2 TRIM3 VSS
X0 xsampler_tap1 xsampler_tap1 xsampler_a_s13 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X1 xref_flat_mirror xref_flat_mirror VREC VREC sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X2 xref_diode xref_diode xref_diode VSS sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.5
X3 VREF xref_ptat VSS VSS sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C0 VREF VSS 1.2f
.ends
