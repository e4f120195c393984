* coredrift.sp  V_ref of rivclamp_core alone over -20 to 70 C, box method
* ----------------------------------------------------------------------------

* V_rec at the corner's vdd through 1 kOhm and 1 nF of storage
Vrec   vsource 0      pwl(0 0 20u {vdd})
Rs     vsource vrec   1k
Cst    vrec    0      1n

* amplifier inputs as the next stage: 1 pF filter and the pair's gates on VREF
Cload  vref    0      1p
Csamp  vsamp   0      0.2p

* core at code 8
xcore vrec vref vbp ready vsamp 0 0 0 vrec 0 rivclamp_core

.control
save v(vref) v(ready)
set vref_low = 10
set vref_high = 0
foreach celsius -20 -5 10 25 40 55 70
  option temp = $celsius
  tran 0.5u 2m 0 1u
  meas tran vref_now avg v(vref) from=1.95m to=2m
  meas tran ready_now avg v(ready) from=1.95m to=2m
  echo "vref_at_$celsius = $&vref_now"
  echo "ready_at_$celsius = $&ready_now"
  if vref_now lt $vref_low
    set vref_low = "$&vref_now"
  end
  if vref_now gt $vref_high
    set vref_high = "$&vref_now"
  end
end
let vref_tc = 1e6*($vref_high - $vref_low)/(($vref_high + $vref_low)/2*90)
echo "vref = $vref_high"
echo "vref_tc = $&vref_tc"
.endc

.end
