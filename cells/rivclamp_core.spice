* ----------------------------------------------------------------------------
* rivclamp_core.spice  reference and trimmed sampler, drawn block
* ----------------------------------------------------------------------------

.include rivclamp_ref.spice
.include rivclamp_sampler.spice

.subckt rivclamp_core VREC VREF VBP READY VSAMP TRIM0 TRIM1 TRIM2 TRIM3 VSS

xref     VREC VREF VBP READY VSS                     rivclamp_ref
xsampler VREC VSAMP TRIM0 TRIM1 TRIM2 TRIM3 VSS       rivclamp_sampler

.ends rivclamp_core
