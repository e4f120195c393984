* loop.sp  loop gain broken at the shunt gate, Tian probe
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model
Voc    voc  0      {vdd}
Rs     voc  vrec   10k
Cst    vrec 0      1n
Vsense vrec vclamp 0

* macro at code 8, built from its blocks with the probe between amplifier and
* shunt so that the supply path through the second stage stays in the loop
xcore  vrec vref vbp ready vsamp 0 0 0 vrec 0   rivclamp_core
xamp   vrec vref vsamp vbp ready drive 0        rivclamp_amp
Vprobe probe drive 0 ac 0
Iprobe 0 probe 0 ac 0
xshunt vclamp probe 0                           rivclamp_shunt

.control
save v(vrec) v(voc) v(vref) v(probe) i(vsense) i(vprobe)
op
set vsource = "$&v(voc)"

* ----------------------------------------------------------------------------
* R_s solved for each shunt current in two operating points, then the two
* probe runs. The operating points are checked against V_ref and V_rec,
* because a self-biased circuit can converge to a wrong state.
* ----------------------------------------------------------------------------
foreach itarget 10u 100u 2m
  let rsource = ($vsource - 2.0)/$itarget
  set rsource = "$&rsource"
  alter Rs = $rsource
  op
  let iown = ($vsource - v(vrec))/$rsource - i(vsense)
  let rsource = ($vsource - v(vrec))/($itarget + iown)
  set rsource = "$&rsource"
  alter Rs = $rsource
  op
  let ishunt = i(vsense)
  set ishunt = "$&ishunt"
  echo "vref = $&v(vref)"
  echo "vrec = $&v(vrec)"
  echo "ishunt = $ishunt"
  echo "rsource = $rsource"

  alter Vprobe acmag = 1
  alter Iprobe acmag = 0
  ac dec 40 10 100meg
  set voltage_run = "$curplot"
  alter Vprobe acmag = 0
  alter Iprobe acmag = 1
  ac dec 40 10 100meg
  set current_run = "$curplot"

  let iv = {$voltage_run}.i(vprobe)
  let ii = {$current_run}.i(vprobe)
  let vv = {$voltage_run}.v(probe)
  let vi = {$current_run}.v(probe)
  let gain = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  let phase_180 = phase + 180
  meas ac crossover when gain_db=0 fall=1
  meas ac phase_cross find phase when gain_db=0 fall=1
  meas ac gain_top find gain_db at=100meg
  let pm = 180 + phase_cross
  let gain_margin = -gain_top
  let f180 = 0
  let gain_180 = 0
  meas ac f180 when phase_180=0 fall=1
  meas ac gain_180 find gain_db when phase_180=0 fall=1
  if f180 gt crossover
    let gain_margin = -gain_180
  end
  if abs($ishunt/$itarget - 1) < 0.01
    echo "crossover = $&crossover"
    echo "pm = $&pm"
    echo "gain_margin = $&gain_margin"
  else
    echo "shunt current $ishunt missed $itarget by more than 1 %"
  end
end
.endc

.end
