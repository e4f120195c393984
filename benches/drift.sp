* drift.sp  V_ref over -20 to 70 C, box method
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice
.include rectifier.sp

* rectifier bench model, servo on 100 uA of shunt current at each temperature
Voc     voc     0       pwl(0 0 20u {vdd})
Vtarget target  0       pwl(0 0 1u 100u)
Vone    one     0       dc 1
xsource voc vrec vclamp target one one rectifier

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(v.xsource.vsense)
set vref_low = 10
set vref_high = 0
foreach celsius -20 -5 10 25 40 55 70
  option temp = $celsius
  tran 0.2u 2m 0 0.5u
  meas tran vref_now avg v(xdut.vref) from=1.95m to=2m
  meas tran vrec_now avg v(vrec) from=1.95m to=2m
  echo "vref_at_$celsius = $&vref_now"
  echo "vrec_at_$celsius = $&vrec_now"
  if vref_now lt $vref_low
    set vref_low = "$&vref_now"
  end
  if vref_now gt $vref_high
    set vref_high = "$&vref_now"
  end
end
let vref_tc = 1e6*($vref_high - $vref_low)/(($vref_high + $vref_low)/2*90)
echo "vref = $vref_high"
echo "vref_tc = $&vref_tc"
.endc

.end
