* surge.sp  power-up into a strong field before the reference is up
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model: R_s for 2 mA of excess current at 2.0 V, plus a
* weak source that holds V_rec at 0.9 V before the field arrives
Voc    voc  0      pwl(0 0 20u 0 21u {vdd})
Rs     voc  vrec   {(vdd - 2.0)/2m}
Vweak  weak 0      0
Rweak  weak vrec   1meg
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
  alter Vweak dc = $vstart
  tran 0.05u 320u 0 0.1u
  meas tran vrec_start find v(vrec) at=20u
  meas tran vpeak max v(vrec) from=20u to=320u
  meas tran vend avg v(vrec) from=300u to=320u
  echo "vrec_start = $&vrec_start"
  meas tran vref avg v(xdut.vref) from=300u to=320u
  echo "vref = $&vref"
  echo "vrec_end = $&vend"
  echo "vrec_peak = $&vpeak"
end
.endc

.end
