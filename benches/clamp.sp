* clamp.sp  V_Lim and V_rec at 2 mA, mid trim code
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* rectifier bench model
Voc    voc  0      {vdd}
Rs     voc  vrec   10k
Cst    vrec 0      1n
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(voc) v(xdut.vref) i(vsense)
op
set vsource = "$&v(voc)"

* ----------------------------------------------------------------------------
* R_s solved for each shunt current, then confirmed to 1 %
* ----------------------------------------------------------------------------
foreach itarget 100u 2m
  let rhi = ($vsource - 1.6)/(0.5*$itarget)
  let rlo = ($vsource - 2.5)/(1.5*$itarget)
  if rlo < 1
    let rlo = 1
  end
  let rstep = (rlo - rhi)/240
  dc Rs $&rhi $&rlo $&rstep
  let error = i(vsense)/$itarget - 1
  meas dc rsolved find v(res-sweep) when error=0
  alter Rs = $&rsolved
  op
  let ishunt = i(vsense)
  echo "vref = $&v(xdut.vref)"
  echo "ishunt = $&ishunt"
  if abs(ishunt/$itarget - 1) < 0.01
    if $itarget eq 100u
      echo "vlim = $&v(vrec)"
    else
      echo "vrec_2ma = $&v(vrec)"
    end
  else
    echo "shunt current $&ishunt missed $itarget by more than 1 %"
  end
end
.endc

.end
