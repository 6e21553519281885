model bench: the loadstep bench's step on the model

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
xdut vin 0 vref ibias en range vout ldo
.nodeset v(vout)=1.2

iload vout 0 pwl(0 0 1u 0 1.1u 20m 22u 20m 22.1u 0)
cload vout 0 100p

.control
set wr_singlescale
set wr_vecnames
tran 1n 43u
meas tran noload avg v(vout) from=0.5u to=1u
meas tran lowest min v(vout) from=1u to=22u
let undershoot = (noload - lowest) * 1000
echo undershoot_mv = $&undershoot
let output = v(vout)
wrdata step.txt output
.endc
.end
