* surge.sp  power-up into a strong field before the reference is up
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model: R_s for 2 mA of excess current at 2.0 V. A weak
* field holds V_oc at vstart (0 V or 0.9 V) until 20 us, then the strong field
* takes it to the corner's vdd in 1 us.
Vstart vs   0      0
Bvoc   voc  0      V = v(vs) + ({vdd} - v(vs)) * min(max((time - 20u)/1u, 0), 1)
Rs     voc  vrec   {(vdd - 2.0)/2m}
Cst    vrec 0      1n
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(vsense) v(xdut.ready)

* ----------------------------------------------------------------------------
* Field from V_rec = 0 and from 0.9 V
* ----------------------------------------------------------------------------
foreach vstart 0 0.9
  alter Vstart dc = $vstart
  tran 0.05u 1.2m 0 0.1u
  meas tran vrec_start find v(vrec) at=20u
  meas tran vpeak max v(vrec) from=20u to=1.2m
  meas tran vend avg v(vrec) from=300u to=320u
  echo "vrec_start = $&vrec_start"

* settled V_ref, long after READY and the return to regulation
  meas tran vref avg v(xdut.vref) from=1.15m to=1.2m
  echo "vref = $&vref"
  echo "vrec_end = $&vend"
  echo "vrec_peak = $&vpeak"

* V_ref at the first rise of READY through half of V_rec, once V_rec is past 1 V
  let live = vecmin(time + 1e3*(v(vrec) lt 1))
  let high = (v(xdut.ready) gt v(vrec)/2)*(time gt live)
  let tready = vecmin(time + 1e3*(1 - high))
  if tready lt 1
    let vref_ready = vecmax(v(xdut.vref)*(time eq tready))
    let ready_vref_error = 100*abs(vref_ready/vref - 1)
    let ready_time = 1e6*tready
    echo "ready_time = $&ready_time"
    echo "ready_vref_error = $&ready_vref_error"
  else
    echo "READY never rose through half of V_rec, so no ready_vref_error"
  end
end
.endc

.end
