* clamp.sp  V_Lim and V_rec at 2 mA, mid trim code
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice
.include rectifier.sp

* rectifier bench model, servo on the shunt current
Voc     voc     0       pwl(0 0 20u {vdd})
Vtarget target  0       pwl(0 0 1u 100u 1.2m 100u 1.201m 2m)
Vone    one     0       dc 1
xsource voc vrec vclamp target one one rectifier

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(v.xsource.vsense) v(xsource.gsource)
tran 0.1u 1.8m 0 0.2u

* ----------------------------------------------------------------------------
* Each point is printed only if the shunt current is within 1 % of its target
* ----------------------------------------------------------------------------
meas tran vlim_avg avg v(vrec) from=1.1m to=1.2m
meas tran ishunt_lim avg i(v.xsource.vsense) from=1.1m to=1.2m
meas tran glim avg v(xsource.gsource) from=1.1m to=1.2m
meas tran vrec_full avg v(vrec) from=1.7m to=1.8m
meas tran ishunt_full avg i(v.xsource.vsense) from=1.7m to=1.8m
meas tran gfull avg v(xsource.gsource) from=1.7m to=1.8m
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
