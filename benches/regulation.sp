regulation from a vin ramp with a load stair

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}

* supply ramp, then 0, 1 and 20 mA
vin vin 0 pwl(0 0 10u {vdd})
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ven ensource 0 pwl(0 0 10u {vdd})
ren ensource en 1k
vrange rangesource 0 pwl(0 0 10u {vrange})
rrange rangesource range 1k
xdut vin 0 vref ibias en range vout ldo
vsetpoint setpoint 0 {vset}
iload vout 0 pwl(0 0 30u 0 31u 1m 40u 1m 41u 20m 50u 20m)
cload vout 0 100p

* KLU, not the sign-off's Sparse: on KLU every run of this bench in a whole sign-off run passed,
* with the figures of Sparse within 0.01 %, 1.2 times as fast
.option klu

.control
set num_threads=1
tran 10n 50u
let deviation = v(vout) - v(setpoint)
meas tran deviation0 avg deviation from=28u to=30u
meas tran deviation1 avg deviation from=38u to=40u
meas tran deviation20 avg deviation from=48u to=50u
let error0 = abs(deviation0) * 1000
let error1 = abs(deviation1) * 1000
let error20 = abs(deviation20) * 1000
let worst = max(error0, max(error1, error20))
echo error_mv = $&worst
echo error_0ma_mv = $&error0
echo error_1ma_mv = $&error1
echo error_20ma_mv = $&error20
.endc
.end
