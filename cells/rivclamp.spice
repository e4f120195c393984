* ----------------------------------------------------------------------------
* rivclamp.spice  shunt limiter macro top level
* ----------------------------------------------------------------------------

.include rivclamp_core.spice
.include rivclamp_amp.spice
.include rivclamp_shunt.spice

.subckt rivclamp VREC VCLAMP VSS TRIM0 TRIM1 TRIM2 TRIM3

xcore  VREC VREF VBP READY VSAMP TRIM0 TRIM1 TRIM2 TRIM3 VSS   rivclamp_core
xamp   VREC VREF VSAMP VBP READY GATE VSS                      rivclamp_amp
xshunt VCLAMP GATE VSS                                         rivclamp_shunt

.ends rivclamp
