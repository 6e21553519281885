small load step of 1 to 2 mA and back, 100 ns edges, into 100 pF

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

* 1 mA, up to 2 mA at 2 us and back at 24 us, each edge followed by 22 us at its load
iload vout 0 pwl(0 1m 2u 1m 2.1u 2m 24u 2m 24.1u 1m)
cload vout 0 100p

* KLU, not the sign-off's Sparse: on KLU every run of this bench in a whole sign-off run passed,
* with the figures of Sparse within 0.01 %, 1.2 times as fast
.option klu

.control
set num_threads=1
save v(vout)
tran 5n 46u

meas tran before avg v(vout) from=1u to=2u
meas tran lowest min v(vout) from=2u to=24u
meas tran highest max v(vout) from=24u to=46u
meas tran after avg v(vout) from=45u to=46u
let dip = (before - lowest) * 1000
let peak = (highest - after) * 1000
echo step_dip_mv = $&dip
echo step_peak_mv = $&peak

set wr_singlescale
set wr_vecnames
let output = v(vout)
wrdata ringing.txt output
.endc
.end
