* ripple.sp  V_rec peak to peak at a steady 100 uA of excess current
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model, field switched on at t = 0 in the transient
Voc    voc  0      dc {vdd} pwl(0 0 10u {vdd})
Rs     voc  vrec   10k
Cst    vrec 0      1n
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(voc) v(xdut.vref) i(vsense)
op
set vsource = "$&v(voc)"

* R_s solved for 100 uA
let rhi = ($vsource - 1.6)/50u
let rlo = ($vsource - 2.5)/150u
if rlo < 1
  let rlo = 1
end
let rstep = (rlo - rhi)/240
dc Rs $&rhi $&rlo $&rstep
let error = i(vsense)/100u - 1
meas dc rsolved find v(res-sweep) when error=0
alter Rs = $&rsolved

* ----------------------------------------------------------------------------
* Power-up, then 200 us of steady state after 1 ms
* ----------------------------------------------------------------------------
tran 0.2u 1.2m 0 0.2u
meas tran vmax max v(vrec) from=1m to=1.2m
meas tran vmin min v(vrec) from=1m to=1.2m
meas tran ishunt avg i(vsense) from=1m to=1.2m
meas tran vref avg v(xdut.vref) from=1m to=1.2m
let vpp = 1000*(vmax - vmin)
echo "vref = $&vref"
echo "ishunt = $&ishunt"
if abs(ishunt/100u - 1) < 0.01
  echo "vpp = $&vpp"
else
  echo "shunt current $&ishunt missed 100 uA by more than 1 %"
end
.endc

.end
