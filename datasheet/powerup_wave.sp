* powerup_wave.sp  power-up waveforms on the 20 us ramp
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* the source of benches/powerup.sp: 0 to 2.2 V in 20 us behind 1 kOhm
Voc    voc  0      pwl(0 0 20u 2.2)
Rs     voc  vrec   1k
Cst    vrec 0      1n
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) i(vsense) v(xdut.ready)
tran 0.1u 1.2m 0 0.2u

* waveforms for doc/plots.py
let vrec = v(vrec)
let vref = v(xdut.vref)
let ready = v(xdut.ready)
let ishunt = i(vsense)
set wr_vecnames
set wr_singlescale
wrdata powerup_wave.dat vrec vref ready ishunt

* figures, as benches/powerup.sp takes them
let below = v(vrec) lt 1.7
let ishunt_max = 1e6*vecmax(i(vsense)*below)
meas tran vref_final avg v(xdut.vref) from=1.15m to=1.2m
let outside = abs(v(xdut.vref)/vref_final - 1) gt 0.01
let settle = 1e6*vecmax(time*outside)
meas tran vrec_final avg v(vrec) from=1.15m to=1.2m
echo "vref = $&vref_final"
echo "vrec = $&vrec_final"
echo "ishunt_max = $&ishunt_max"
echo "settle = $&settle"
.endc

.end
