* readyhold.sp  READY through a fast 1 V rise of V_rec
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model. A weak field holds V_rec at 1.5 V until the reference
* and READY have settled. At 800 us the field steps to the corner's vdd, and
* R_s is set so that V_rec, if it were not clamped, would rise by 1 V in 1 us.
.param rs = {1u/(1n*ln((vdd - 1.5)/(vdd - 2.5)))}
Voc    voc  0      pwl(0 0 20u 1.5 800u 1.5 800.01u {vdd})
Rs     voc  vrec   {rs}
Cst    vrec 0      1n
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(vsense) v(xdut.ready)
tran 0.1u 1.2m 0 0.2u

* state before the step
meas tran vrec_before avg v(vrec) from=780u to=800u
meas tran vref_before avg v(xdut.vref) from=780u to=800u
meas tran ready_before avg v(xdut.ready) from=780u to=800u
meas tran vrec_step find v(vrec) at=801u

* after the step
meas tran vrec_peak max v(vrec) from=800u to=1.2m
meas tran vrec_end avg v(vrec) from=1.18m to=1.2m
meas tran vref avg v(xdut.vref) from=1.18m to=1.2m
let vrec_rise = vrec_step - vrec_before

* time READY spends below half of V_rec after the step
let low = (v(xdut.ready) lt v(vrec)/2)*(time gt 800u)
let low_time = integ(low)
let ready_low_time = 1e6*vecmax(low_time)

echo "vrec_before = $&vrec_before"
echo "vref_before = $&vref_before"
echo "ready_before = $&ready_before"
echo "vrec_rise = $&vrec_rise"
echo "vrec_peak = $&vrec_peak"
echo "vrec_end = $&vrec_end"
echo "vref = $&vref"
echo "ready_low_time = $&ready_low_time"
.endc

.end
