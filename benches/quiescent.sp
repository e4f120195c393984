* quiescent.sp  supply current at V_rec = 1.5 V, settled transient
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* the specification fixes V_rec at 1.5 V, so the source is stiff
Vrec   vrec 0 pwl(0 0 20u 1.5)
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(xdut.vref) i(vrec) v(xdut.ready)
tran 1u 2m 0 2u
meas tran iavg avg i(vrec) from=1.8m to=2m
let iq = -1e9*iavg
meas tran vref avg v(xdut.vref) from=1.8m to=2m
meas tran ready avg v(xdut.ready) from=1.8m to=2m
echo "vref = $&vref"
echo "ready = $&ready"
echo "iq = $&iq"
.endc

.end
