* slowramp.sp  start-up on a 1 ms ramp to the corner's source voltage
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model, field rising over 1 ms
Voc    voc  0      pwl(0 0 1m {vdd})
Rs     voc  vrec   1k
Cst    vrec 0      1n
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(vsense) v(xdut.ready)
tran 0.5u 1.5m 0 1u

* largest shunt current below 1.7 V
let below = v(vrec) lt 1.7
let ishunt_max = 1e6*vecmax(i(vsense)*below)

* V_ref at the end of the ramp against its final value
meas tran vref_end find v(xdut.vref) at=1m
meas tran vref_final avg v(xdut.vref) from=1.45m to=1.5m
let vref_error = 100*abs(vref_end/vref_final - 1)

echo "vref = $&vref_final"
echo "ishunt_max = $&ishunt_max"
echo "vref_error = $&vref_error"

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
