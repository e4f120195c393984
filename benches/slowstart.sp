* slowstart.sp  start-up on 10 ms and 30 ms ramps behind 10 kOhm
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* source 0 to 2.2 V over tramp behind 10 kOhm, about 20 uA of excess at 2.0 V
.param tramp = 10m
Voc    voc  0      pwl(0 0 {tramp} 2.2)
Rs     voc  vrec   10k
Cst    vrec 0      1n
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(vsense) v(xdut.ready)

* ----------------------------------------------------------------------------
* Ramps of 10 ms and 30 ms, each run 3 ms past its end
* ----------------------------------------------------------------------------
foreach ramp 10m 30m
  alterparam tramp = $ramp
  reset
  let tend = $ramp + 3m
  tran 1u $&tend 0 2u

* largest shunt current below 1.7 V
  let below = v(vrec) lt 1.7
  let ishunt_max = 1e6*vecmax(i(vsense)*below)
  let tlast = tend - 0.1m
  meas tran vref avg v(xdut.vref) from=$&tlast to=$&tend
  meas tran vrec_end avg v(vrec) from=$&tlast to=$&tend
  echo "vref = $&vref"
  echo "vrec_end = $&vrec_end"
  echo "ishunt_max = $&ishunt_max"

* V_rec and V_ref where READY first rises through half of V_rec past 0.3 V
  let high = (v(xdut.ready) gt v(vrec)/2)*(v(vrec) gt 0.3)
  let tready = vecmin(time + 1*(1 - high))
  if tready lt 1
    let vrec_ready = vecmax(v(vrec)*(time eq tready))
    let vref_ready = vecmax(v(xdut.vref)*(time eq tready))
    echo "vrec_ready = $&vrec_ready"
    echo "vref_at_ready = $&vref_ready"
  else
    echo "READY never rose through half of V_rec"
  end
end
.endc

.end
