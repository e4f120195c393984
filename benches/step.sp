* step.sp  V_rec overshoot on a 200 uA step of excess current
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model: a weak source below the limit plus a switched one
* whose conductance steps in 1 us; gfrom and gto are in uS
Voc    voc   0      {vdd}
Rweak  voc   vrec   {(vdd - 1.9)/100n}
Vgfrom gfrom 0      0
Vgto   gto   0      0
Vedge  edge  0      pwl(0 0 20u 0 21u 1)
Bfield voc   vrec   I = (v(voc) - v(vrec))*1e-6*(v(gfrom) + (v(gto) - v(gfrom))*v(edge))
Cst    vrec  0      1n
Vsense vrec  vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(voc) v(xdut.vref) i(vsense)
op
set vsource = "$&v(voc)"

* V_Lim: the field conductance solved for 100 uA of shunt current
let gmax = 1e6*300u/($vsource - 2.4)
let gstep = gmax/300
dc Vgfrom 0 $&gmax $&gstep
let error = i(vsense)/100u - 1
meas dc vlim find v(vrec) when error=0
set vlim = "$&vlim"
echo "vlim = $vlim"

* ----------------------------------------------------------------------------
* Steps from zero and from 10 uA of excess current
* ----------------------------------------------------------------------------
foreach ifrom 0 10u
  let gfrom = 1e6*$ifrom/($vsource - $vlim)
  let gto = 1e6*($ifrom + 200u)/($vsource - $vlim)
  alter Vgfrom dc = $&gfrom
  alter Vgto dc = $&gto
  tran 0.05u 300u 0 0.1u
  meas tran vpeak max v(vrec) from=20u to=300u
  meas tran vend avg v(vrec) from=280u to=300u
  meas tran ishunt_end avg i(vsense) from=280u to=300u
  let overshoot = 1000*(vpeak - $vlim)
  meas tran vref avg v(xdut.vref) from=280u to=300u
  echo "vref = $&vref"
  echo "ishunt_end = $&ishunt_end"
  echo "overshoot = $&overshoot"
end
.endc

.end
