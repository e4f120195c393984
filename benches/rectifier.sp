* ----------------------------------------------------------------------------
* rectifier.sp  rectifier bench model with a current servo
* ----------------------------------------------------------------------------

* V_oc behind a source conductance that a slow servo (30 us) sets so that the
* shunt current follows TARGET, so R_s = 1/g is solved for the measured
* current. ENABLE freezes the conductance and FIELD scales the source.
.subckt rectifier VOC VREC VCLAMP TARGET ENABLE FIELD
.param kservo = {1/(30u*(vdd - 2.0))}
Bsource VOC     VREC    I = (v(VOC) - v(VREC))*max(v(gsource), 0)*v(FIELD)
Bservo  0       gsource I = {kservo}*v(ENABLE)*(v(TARGET) - i(Vsense))
Cservo  gsource 0       1
Rservo  gsource 0       1e12
Cst     VREC    0       1n
Vsense  VREC    VCLAMP  0
.ends rectifier
