* drift.sp  V_ref over -20 to 70 C, box method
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

* R_s for 100 uA at the corner's temperature, held over the sweep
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

dc temp -20 70 5
let vref = v(xdut.vref)
let vref_tc = 1e6*(vecmax(vref) - vecmin(vref))/(mean(vref)*90)
let vref_mean = mean(vref)
let vrec_min = vecmin(v(vrec))
let vrec_max = vecmax(v(vrec))
echo "vref = $&vref_mean"
echo "vrec_min = $&vrec_min"
echo "vrec_max = $&vrec_max"
echo "vref_tc = $&vref_tc"
.endc

.end
