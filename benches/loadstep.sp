load step of 0 to 20 mA and back, 100 ns edges, into 100 pF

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

* step up at 1 us, release at 22 us, each edge followed by 21 us at its load
iload vout 0 pwl(0 0 1u 0 1.1u 20m 22u 20m 22.1u 0)
cload vout 0 100p

* KLU, not the sign-off's Sparse: on KLU every run of this bench in a whole sign-off run passed,
* with the figures of Sparse within 0.01 %, 1.3 times as fast
.option klu

.control
set num_threads=1
save v(vout)
tran 1n 43u

* undershoot and overshoot
meas tran noload avg v(vout) from=0.5u to=1u
meas tran lowest min v(vout) from=1u to=22u
meas tran released avg v(vout) from=42u to=43u
meas tran highest max v(vout) from=22u to=43u
let undershoot = (noload - lowest) * 1000
let overshoot = (highest - released) * 1000
echo undershoot_mv = $&undershoot
echo overshoot_mv = $&overshoot

set wr_singlescale
set wr_vecnames
let output = v(vout)
wrdata loadstep.txt output
.endc
.end
