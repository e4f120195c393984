* restart.sp  power-up ramp again after a 1 ms field gap
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* the power-up ramp (0 to 2.2 V in 20 us behind 1 kOhm), 3 ms of regulation,
* the field gone in 1 us for 1 ms, then the same ramp again from 4.021 ms
.param t2 = 4.021m
Voc    voc  0      pwl(0 0 20u 2.2 3.02m 2.2 3.021m 0 {t2} 0 {t2 + 20u} 2.2)
Rs     voc  vrec   1k
Cst    vrec 0      1n
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(vsense) v(xdut.ready)
tran 0.2u 7.1m 0 0.5u
let t2 = 4.021e-3
let after = time gt t2

* V_ref settled before the gap, the value it must come back to
meas tran vref_before avg v(xdut.vref) from=2.9m to=3.0m
meas tran vref avg v(xdut.vref) from=7.0m to=7.1m
echo "vref_before = $&vref_before"
echo "vref = $&vref"

* largest shunt current below 1.7 V on the second ramp
let below = (v(vrec) lt 1.7)*after
let ishunt_max = 1e6*vecmax(i(vsense)*below)
echo "ishunt_max = $&ishunt_max"

* last time V_ref is outside 1 % of its value before the gap, from t2
let outside = (abs(v(xdut.vref)/vref_before - 1) gt 0.01)*after
let settle = 1e6*(vecmax(time*outside) - t2)
echo "settle = $&settle"

* lowest and highest V_rec from 1 ms after the second ramp
let late = time gt (t2 + 1e-3)
let vrec_low = vecmin(v(vrec) + 10*(1 - late))
let vrec_high = vecmax(v(vrec)*late)
echo "vrec_after = $&vrec_low"
echo "vrec_after = $&vrec_high"

* first rise of READY through half of V_rec on the second ramp, V_rec past 0.3 V
let high = (v(xdut.ready) gt v(vrec)/2)*(v(vrec) gt 0.3)*after
let tready = vecmin(time + 1*(1 - high))
if tready lt 1
  let ready_time = 1e6*(tready - t2)
  let vrec_ready = vecmax(v(vrec)*(time eq tready))
  echo "ready_time = $&ready_time"
  echo "vrec_ready = $&vrec_ready"
else
  echo "READY never rose through half of V_rec on the second ramp"
end
.endc

.end
