* release.sp  V_rec undershoot when 2 mA of excess current ends
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model: a weak source below the limit plus a switched one
* whose conductance falls to zero in 1 us; gfrom is in uS
Voc    voc   0      {vdd}
Rweak  voc   vrec   {(vdd - 1.9)/100n}
Vgfrom gfrom 0      0
Vedge  edge  0      pwl(0 1 20u 1 21u 0)
Bfield voc   vrec   I = (v(voc) - v(vrec))*1e-6*v(gfrom)*v(edge)
Cst    vrec  0      1n
Vsense vrec  vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(voc) v(xdut.vref) i(vsense)
op
set vsource = "$&v(voc)"

* V_Lim and the 2 mA point from one sweep of the field conductance
let gmax = 1e6*3m/($vsource - 2.4)
let gstep = gmax/600
dc Vgfrom 0 $&gmax $&gstep
let error_lim = i(vsense)/100u - 1
let error_full = i(vsense)/2m - 1
meas dc vlim find v(vrec) when error_lim=0
meas dc gfull find v(v-sweep) when error_full=0
set vlim = "$&vlim"
echo "vlim = $vlim"
alter Vgfrom dc = $&gfull

* ----------------------------------------------------------------------------
* Field off: the shunt must let go before V_rec sags
* ----------------------------------------------------------------------------
tran 0.05u 300u 0 0.1u
meas tran ishunt_start avg i(vsense) from=10u to=20u
meas tran vmin min v(vrec) from=20u to=300u
let undershoot = 1000*($vlim - vmin)
let late = time gt 120u
let ishunt_late = 1e6*vecmax(i(vsense)*late)
meas tran vref avg v(xdut.vref) from=280u to=300u
echo "vref = $&vref"
echo "ishunt_start = $&ishunt_start"
echo "ishunt_late = $&ishunt_late"
if abs(ishunt_start/2m - 1) < 0.01
  echo "undershoot = $&undershoot"
else
  echo "shunt current $&ishunt_start missed 2 mA by more than 1 %"
end
.endc

.end
