release of a 20 mA load into no load and little capacitance: 0 to 20 mA at 0.5 us, back to 0 at 6 us, 100 ns edges

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2 cload=0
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
.nodeset v(vout)={vset} v(xdut.v2)={vdd - 0.9}

* the load starts at zero, since the operating point fails with 20 mA drawn from an unpowered output
iload vout 0 pwl(0 0 0.5u 0 0.6u 20m 6u 20m 6.1u 0)
cload vout 0 {cload}
.csparam vset={vset}

* KLU, not the sign-off's Sparse: on KLU every run of this bench in a whole sign-off run passed,
* with the figures of Sparse within 0.04 mV, 1.2 times as fast
.option klu

.control
set num_threads=1
save v(vout)
tran 2n 29u

* from 20 us after the release to the end: the largest distance from the setting, either way
meas tran highest max v(vout) from=26.1u to=29u
meas tran lowest min v(vout) from=26.1u to=29u
let above = (highest - vset) * 1000
let below = (vset - lowest) * 1000
let worst = (above + below + abs(above - below)) / 2
echo release_error_mv = $&worst
.endc
.end
