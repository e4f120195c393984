* quiescent.sp  supply current at V_rec = 1.5 V, settled transient
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* the specification fixes V_rec at 1.5 V, so the source is stiff
Vrec   vrec 0 pwl(0 0 20u 1.5)

* macro at code 8, built from its blocks with one supply sense each
Vcore  vrec vcore  0
Vamp   vrec vamp   0
Vshunt vrec vclamp 0
xcore  vcore vref vbp ready vsamp 0 0 0 vcore 0   rivclamp_core
xamp   vamp vref vsamp vbp ready gate 0           rivclamp_amp
xshunt vclamp gate 0                              rivclamp_shunt

.control
save v(vref) v(ready) i(vrec) i(vcore) i(vamp) i(vshunt)
tran 1u 2m 0 2u
meas tran iavg avg i(vrec) from=1.8m to=2m
meas tran icore avg i(vcore) from=1.8m to=2m
meas tran iamp avg i(vamp) from=1.8m to=2m
meas tran ishunt avg i(vshunt) from=1.8m to=2m
meas tran vref avg v(vref) from=1.8m to=2m
meas tran ready avg v(ready) from=1.8m to=2m
let iq = -1e9*iavg
let iq_core = 1e9*icore
let iq_amp = 1e9*iamp
let iq_shunt = 1e9*ishunt
echo "vref = $&vref"
echo "ready = $&ready"
echo "iq_core = $&iq_core"
echo "iq_amp = $&iq_amp"
echo "iq_shunt = $&iq_shunt"
echo "iq = $&iq"
.endc

.end
