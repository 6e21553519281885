line transient: VIN to the other end of the input range and back, 10 us ramps, 100 pF

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2 iload=0
.param vother={vdd > 2.6 ? 1.6 : 3.6}
.param rtovin={vset > 1.1 ? 1e3 : 1e12}
.param rtognd={vset > 1.1 ? 1e12 : 1e3}

* en and range follow vin through their pin resistors, so no pin rises above the supply
vin vin 0 pwl(0 {vdd} 5u {vdd} 15u {vother} 45u {vother} 55u {vdd})
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ren vin en 1k
rrangehigh vin range {rtovin}
rrangelow range 0 {rtognd}
xdut vin 0 vref ibias en range vout ldo
.nodeset v(vout)={vset}
iload vout 0 {iload}
cload vout 0 100p
.csparam vset={vset}

* KLU, not the sign-off's Sparse: on KLU every run of this bench in a whole sign-off run passed,
* with the figures of Sparse within 0.01 %, 1.4 times as fast
.option klu

.control
set num_threads=1
save v(vout) v(vin)
* a 20 ns step: at every point of the sign-off the line deviation read 0.01 to 0.07 mV higher than
* with a 5 ns step (which read the same on KLU as on Sparse), in about a third of the time
tran 20n 85u

meas tran highest max v(vout) from=1u to=85u
meas tran lowest min v(vout) from=1u to=85u
let above = (highest - vset) * 1000
let below = (vset - lowest) * 1000
echo line_above_mv = $&above
echo line_below_mv = $&below
let deviation = (above + below + abs(above - below)) / 2
echo line_deviation_mv = $&deviation

set wr_singlescale
set wr_vecnames
let output = v(vout)
let supply = v(vin)
wrdata linestep.txt output supply
.endc
.end
