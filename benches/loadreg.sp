* loadreg.sp  V_rec rise from 10 uA to 2 mA of shunt current
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice
.include rectifier.sp

* rectifier bench model, servo on the shunt current
Voc     voc     0       pwl(0 0 20u {vdd})
Vtarget target  0       pwl(0 0 1u 10u 1.2m 10u 1.201m 2m)
Vone    one     0       dc 1
xsource voc vrec vclamp target one one rectifier

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(v.xsource.vsense)
tran 0.1u 1.8m 0 0.2u
meas tran vrec_low avg v(vrec) from=1.1m to=1.2m
meas tran ishunt_low avg i(v.xsource.vsense) from=1.1m to=1.2m
meas tran vrec_high avg v(vrec) from=1.7m to=1.8m
meas tran ishunt_high avg i(v.xsource.vsense) from=1.7m to=1.8m
meas tran vref avg v(xdut.vref) from=1.1m to=1.2m
let rise = 1000*(vrec_high - vrec_low)
echo "vref = $&vref"
echo "ishunt_low = $&ishunt_low"
echo "ishunt_high = $&ishunt_high"
if abs(ishunt_low/10u - 1) < 0.01
  if abs(ishunt_high/2m - 1) < 0.01
    echo "rise = $&rise"
  else
    echo "shunt current $&ishunt_high missed 2 mA by more than 1 %"
  end
else
  echo "shunt current $&ishunt_low missed 10 uA by more than 1 %"
end
.endc

.end
