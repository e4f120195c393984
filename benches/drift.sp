* drift.sp  V_ref over -20 to 70 C, box method
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model, servo on 100 uA of shunt current at each temperature
.param kservo = {1/(30u*(vdd - 2.0))}
Voc     voc     0       pwl(0 0 20u {vdd})
Vtarget target  0       pwl(0 0 1u 100u)
Bsource voc     vrec    I = (v(voc) - v(vrec))*max(v(gsource), 0)
Bservo  0       gsource I = {kservo}*(v(target) - i(vsense))
Cservo  gsource 0       1
Rservo  gsource 0       1e12
Cst     vrec    0       1n
Vsense  vrec    vclamp  0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(vsense)
set vref_low = 10
set vref_high = 0
foreach celsius -20 -5 10 25 40 55 70
  option temp = $celsius
  tran 0.2u 1m 0 0.5u
  meas tran vref_now avg v(xdut.vref) from=0.95m to=1m
  meas tran vrec_now avg v(vrec) from=0.95m to=1m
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
