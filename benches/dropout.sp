dropout at 20 mA from a slow supply ramp down

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=1.6 vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}

* supply held, then down to 1.1 V in 200 us, with en and range following it
vin vin 0 pwl(0 {vdd} 20u {vdd} 220u 1.1)
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ren vin en 1k
vrange rangesource 0 pwl(0 {vrange} 20u {vrange} 220u {vrange * 1.1 / vdd})
rrange rangesource range 1k
xdut vin 0 vref ibias en range vout ldo
.nodeset v(vout)={vset}
vsetpoint setpoint 0 {vset}
iload vout 0 20m
cload vout 0 100p

.control
set num_threads=1
save v(vin) v(vout) v(setpoint)
tran 100n 220u

* the dropout reference is vout at the start, so show how far it is from the setting
meas tran reference avg v(vout) from=15u to=20u
let offset = (reference - v(setpoint)[0]) * 1000
echo reference_error_mv = $&offset

set wr_singlescale
set wr_vecnames
let supply = v(vin)
let output = v(vout)
wrdata dropout.txt supply output
.endc
.end
