* release.sp  V_rec undershoot when 2 mA of excess current ends
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice
.include rectifier.sp

* rectifier bench model. A servo solves the field conductance for the target
* and is frozen at 900 us. The field then falls to zero in 1 us at 920 us,
* and a weak branch leaves 1 uA at 1.9 V. That is more than the macro draws
* near the limit at any corner (up to 0.7 uA at ff, 70 C), so V_rec comes back
* to the limit and the dip is the shunt's own.
Voc     voc     0       pwl(0 0 20u {vdd})
Vtarget target  0       dc 100u
Venable enable  0       pwl(0 0 1u 1 900u 1 901u 0)
Vfield  field   0       dc 1
Rweak   voc     vrec    {(vdd - 1.9)/1u}
xsource voc vrec vclamp target enable field rectifier

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(v.xsource.vsense)

* V_Lim from the servo at 100 uA
tran 0.1u 900u 0 0.2u
meas tran vlim avg v(vrec) from=850u to=900u
meas tran ishunt_lim avg i(v.xsource.vsense) from=850u to=900u
set vlim = "$&vlim"
set ishunt_lim = "$&ishunt_lim"
echo "vlim = $vlim"
echo "ishunt_lim = $ishunt_lim"

* ----------------------------------------------------------------------------
* Field off after 2 mA: the shunt must let go before V_rec sags
* ----------------------------------------------------------------------------
alter Vtarget dc = 2m
alter Vfield pwl = [ 0 1 920u 1 921u 0 ]
tran 0.05u 1.2m 0 0.1u
meas tran ishunt_start avg i(v.xsource.vsense) from=880u to=920u
meas tran vmin min v(vrec) from=920u to=1.2m
meas tran vref avg v(xdut.vref) from=1.18m to=1.2m
meas tran ishunt_late avg i(v.xsource.vsense) from=1.1m to=1.2m
let undershoot = 1000*($vlim - vmin)
echo "vref = $&vref"
echo "ishunt_start = $&ishunt_start"
echo "ishunt_late = $&ishunt_late"
echo "vmin = $&vmin"
if abs(ishunt_start/2m - 1) < 0.01
  if abs($ishunt_lim/100u - 1) < 0.01
    echo "undershoot = $&undershoot"
  else
    echo "shunt current $ishunt_lim missed 100 uA by more than 1 %"
  end
else
  echo "shunt current $&ishunt_start missed 2 mA by more than 1 %"
end
.endc

.end
