* ripple.sp  V_rec peak to peak at a steady 100 uA of excess current
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice
.include rectifier.sp

* rectifier bench model: the servo solves the source conductance for 100 uA
* and is frozen at 1 ms, so the source is a fixed Thevenin from then on
Voc     voc     0       pwl(0 0 20u {vdd})
Vtarget target  0       pwl(0 0 1u 100u)
Venable enable  0       pwl(0 1 1m 1 1.001m 0)
Vone    one     0       dc 1
xsource voc vrec vclamp target enable one rectifier

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(v.xsource.vsense)
tran 0.1u 1.5m 0 0.2u
meas tran vmax max v(vrec) from=1.3m to=1.5m
meas tran vmin min v(vrec) from=1.3m to=1.5m
meas tran ishunt avg i(v.xsource.vsense) from=1.3m to=1.5m
meas tran vref avg v(xdut.vref) from=1.3m to=1.5m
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
