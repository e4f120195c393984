* step.sp  V_rec overshoot on a 200 uA step of excess current
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice
.include rectifier.sp

* rectifier bench model. A servo solves the field conductance for the starting
* current and is frozen at 900 us. A second field branch of conductance
* gstep (uS) switches on in 1 us at 920 us and adds 200 uA at V_Lim. For the
* start from zero excess the servo is idle, a 1.9 V holding source sets
* V_rec below the limit until 880 us, and a weak branch leaves 100 nA.
Voc     voc     0       pwl(0 0 20u {vdd})
Vtarget target  0       dc 0
Venable enable  0       pwl(0 0 1u 1 900u 1 901u 0)
Vgstep  gstep   0       dc 0
Vedge   edge    0       pwl(0 0 920u 0 921u 1)
Bstep   voc     vrec    I = (v(voc) - v(vrec))*1e-6*v(gstep)*v(edge)
Rweak   voc     vrec    {(vdd - 1.9)/100n}
Vhold   hold    0       pwl(0 0 20u 1.9)
Vholdon holdon  0       dc 0
Bhold   hold    vrec    I = (v(hold) - v(vrec))*1m*v(holdon)*(time < 880u ? 1 : 0)
Vone    one     0       dc 1
xsource voc vrec vclamp target enable one rectifier

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(voc) v(xdut.vref) i(v.xsource.vsense)

* V_Lim from the servo at 100 uA
alter Vtarget dc = 100u
tran 0.1u 900u 0 0.2u
meas tran vlim avg v(vrec) from=850u to=900u
meas tran ishunt_lim avg i(v.xsource.vsense) from=850u to=900u
meas tran vsource avg v(voc) from=850u to=900u
set vlim = "$&vlim"
set vsource = "$&vsource"
set ishunt_lim = "$&ishunt_lim"
echo "vlim = $vlim"
echo "ishunt_lim = $ishunt_lim"
let gstep = 1e6*200u/($vsource - $vlim)
set gstep = "$&gstep"

* ----------------------------------------------------------------------------
* Steps from zero and from 10 uA of excess current
* ----------------------------------------------------------------------------
foreach ifrom 0 10u
  alter Vtarget dc = $ifrom
  if $ifrom eq 0
    alter Vholdon dc = 1
  else
    alter Vholdon dc = 0
  end
  alter Vgstep dc = $gstep
  tran 0.05u 1.2m 0 0.1u
  meas tran ishunt_before avg i(v.xsource.vsense) from=900u to=920u
  meas tran vbefore avg v(vrec) from=900u to=920u
  meas tran vpeak max v(vrec) from=920u to=1.2m
  meas tran vend avg v(vrec) from=1.18m to=1.2m
  meas tran vref avg v(xdut.vref) from=1.18m to=1.2m
  let overshoot = 1000*(vpeak - $vlim)
  echo "vref = $&vref"
  echo "ishunt_before = $&ishunt_before"
  echo "vbefore = $&vbefore"
  echo "vend = $&vend"
  if abs($ishunt_lim/100u - 1) < 0.01
    echo "overshoot = $&overshoot"
  else
    echo "shunt current $ishunt_lim missed 100 uA by more than 1 %"
  end
end
.endc

.end
