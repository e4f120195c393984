* linereg.sp  V_ref change from V_rec = 1.2 V to 2.0 V
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* the specification fixes the V_rec range, so the source is stiff; it settles
* at 1.2 V, then rises slowly to 2.0 V. At ss, -20 C, the reference takes
* about 1 ms to start at 1.2 V and V_ref creeps for 2 ms more, so the low
* point is read after 3.4 ms.
Vrec   vrec 0 pwl(0 0 20u 1.2 3500u 1.2 3700u 2.0)
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(xdut.vref) v(xdut.ready)
tran 0.2u 4400u 0 0.5u
meas tran vref_low avg v(xdut.vref) from=3450u to=3500u
meas tran vref_high avg v(xdut.vref) from=4350u to=4400u
meas tran ready_low avg v(xdut.ready) from=3450u to=3500u
let vref_lr = 100*abs(vref_high - vref_low)/(vref_high*0.8)
echo "vref = $&vref_high"
echo "vref_low = $&vref_low"
echo "ready_low = $&ready_low"
echo "vref_lr = $&vref_lr"
.endc

.end
