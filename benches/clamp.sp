* clamp.sp  V_Lim and V_rec at 2 mA, mid trim code
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model: V_oc behind a source conductance that a slow servo
* (30 us) sets so that the shunt current equals the target, so R_s = 1/g is
* solved for the measured current
.param kservo = {1/(30u*(vdd - 2.0))}
Voc     voc     0       pwl(0 0 20u {vdd})
Vtarget target  0       pwl(0 0 1u 100u 1.2m 100u 1.201m 2m)
Bsource voc     vrec    I = (v(voc) - v(vrec))*max(v(gsource), 0)
Bservo  0       gsource I = {kservo}*(v(target) - i(vsense))
Cservo  gsource 0       1
Rservo  gsource 0       1e12
Cst     vrec    0       1n
Vsense  vrec    vclamp  0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(vsense) v(gsource)
tran 0.1u 1.8m 0 0.2u

* ----------------------------------------------------------------------------
* Each point is printed only if the shunt current is within 1 % of its target
* ----------------------------------------------------------------------------
meas tran vlim_avg avg v(vrec) from=1.1m to=1.2m
meas tran ishunt_lim avg i(vsense) from=1.1m to=1.2m
meas tran glim avg v(gsource) from=1.1m to=1.2m
meas tran vrec_full avg v(vrec) from=1.7m to=1.8m
meas tran ishunt_full avg i(vsense) from=1.7m to=1.8m
meas tran gfull avg v(gsource) from=1.7m to=1.8m
meas tran vref avg v(xdut.vref) from=1.1m to=1.2m
let rsource_lim = 1/glim
let rsource_full = 1/gfull
echo "vref = $&vref"
echo "rsource_lim = $&rsource_lim"
echo "rsource_full = $&rsource_full"
echo "ishunt_lim = $&ishunt_lim"
echo "ishunt_full = $&ishunt_full"
if abs(ishunt_lim/100u - 1) < 0.01
  echo "vlim = $&vlim_avg"
else
  echo "shunt current $&ishunt_lim missed 100 uA by more than 1 %"
end
if abs(ishunt_full/2m - 1) < 0.01
  echo "vrec_2ma = $&vrec_full"
else
  echo "shunt current $&ishunt_full missed 2 mA by more than 1 %"
end
.endc

.end
