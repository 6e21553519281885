quiescent current at no load

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}

* pins
vin vin 0 {vdd}
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ven ensource 0 {vdd}
ren ensource en 1k
vrange rangesource 0 {vrange}
rrange rangesource range 1k
xdut vin 0 vref ibias en range vout ldo
.nodeset v(vout)={vset}
vsetpoint setpoint 0 {vset}
cload vout 0 100p

.control
set num_threads=1
save v(vout) v(setpoint) i(vin)
tran 10n 20u

* the 2 uA bench bias is added, since it flows from its own source
meas tran supply avg i(vin) from=10u to=20u
let quiescent = -supply * 1e6 + 2
echo iq_ua = $&quiescent

* a wrong operating point shows up as a large error here
meas tran settled avg v(vout) from=10u to=20u
let offset = (settled - v(setpoint)[0]) * 1000
echo vout_error_mv = $&offset
.endc
.end
