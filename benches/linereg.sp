* linereg.sp  V_ref change from V_rec = 1.2 V to 2.0 V
* ----------------------------------------------------------------------------

.include ../cells/rivclamp.spice

* the specification fixes the V_rec range, so the source is stiff
Vrec   vrec 0 1.2
Vsense vrec vclamp 0

* macro at code 8
xdut vrec vclamp 0 0 0 0 vrec rivclamp

.control
save v(vrec) v(xdut.vref) v(xdut.ready)

* settled start at 1.2 V, then a slow sweep to 2.0 V
tran 1u 1m 0 2u
meas tran vref_low avg v(xdut.vref) from=0.95m to=1m
meas tran ready_low avg v(xdut.ready) from=0.95m to=1m
dc Vrec 1.2 2.0 0.01
let vref_dc_low = v(xdut.vref)[0]
let vref_high = v(xdut.vref)[length(v(xdut.vref)) - 1]
let vref_lr = 100*abs(vref_high - vref_dc_low)/(vref_high*0.8)
echo "vref = $&vref_high"
echo "vref_settled_low = $&tran1.vref_low"
echo "ready_low = $&tran1.ready_low"
if abs(vref_dc_low/tran1.vref_low - 1) < 0.002
  echo "vref_lr = $&vref_lr"
else
  echo "the DC sweep left the reference's settled state at 1.2 V"
end
.endc

.end
