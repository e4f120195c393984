* powerup.sp  shunt current and V_ref settling on a 20 us ramp
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* the specification fixes the ramp at 0 to 2.2 V in 20 us; 1 kOhm source
Voc    voc  0      pwl(0 0 20u 2.2)
Rs     voc  vrec   1k
Cst    vrec 0      1n
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(vsense) v(xdut.ready)
tran 0.1u 1.2m 0 0.2u

* largest shunt current below 1.7 V
let below = v(vrec) lt 1.7
let ishunt_max = 1e6*vecmax(i(vsense)*below)

* last time V_ref is outside 1 % of its final value
meas tran vref_final avg v(xdut.vref) from=1.15m to=1.2m
let outside = abs(v(xdut.vref)/vref_final - 1) gt 0.01
let settle = 1e6*vecmax(time*outside)

echo "vref = $&vref_final"
echo "ishunt_max = $&ishunt_max"
echo "settle = $&settle"
meas tran ready avg v(xdut.ready) from=1.15m to=1.2m
echo "ready = $&ready"

* V_ref at the first rise of READY through half of V_rec, once V_rec is past 1 V
let live = vecmin(time + 1e3*(v(vrec) lt 1))
let high = (v(xdut.ready) gt v(vrec)/2)*(time gt live)
let tready = vecmin(time + 1e3*(1 - high))
if tready lt 1
  let vref_ready = vecmax(v(xdut.vref)*(time eq tready))
  let ready_vref_error = 100*abs(vref_ready/vref_final - 1)
  let ready_time = 1e6*tready
  echo "ready_time = $&ready_time"
  echo "ready_vref_error = $&ready_vref_error"
else
  echo "READY never rose through half of V_rec, so no ready_vref_error"
end
.endc

.end
