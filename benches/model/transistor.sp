model bench: rising edge of the load step on the transistors

vin vin 0 {vdd}
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ven ensource 0 {vdd}
ren ensource en 1k
vrange rangesource 0 {vdd}
rrange rangesource range 1k
xcore vin 0 vref ibias fb vout v2 vff bvi ga gb vl pdn ldo_core
xoutput vin 0 v2 vff vout pub vl vf pdn gb ga output
xdivider vout 0 fb sel12 sel10 divider
xcontrol vin 0 en range bvi vl vf pdn pub sel12 sel10 control
.nodeset v(vout)=1.2

* the loadstep bench's rising edge and load
iload vout 0 pwl(0 0 1u 0 1.1u 20m)
cload vout 0 100p

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(v2)
tran 1n 4u
meas tran noload avg v(vout) from=0.5u to=1u
meas tran lowest min v(vout) from=1u to=4u
let undershoot = (noload - lowest) * 1000
echo transistor_undershoot_mv = $&undershoot
let output = v(vout)
let gate = v(v2)
wrdata transistor.txt output gate
.endc
.end
