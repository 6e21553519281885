line regulation: VOUT against a dc sweep of VIN, 1.6 to 3.6 V

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2 iload=0
.param rtovin={vset > 1.1 ? 1e3 : 1e12}
.param rtognd={vset > 1.1 ? 1e12 : 1e3}

* en and range follow vin through their pin resistors
vin vin 0 {vdd}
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

.control
set num_threads=1
save v(vout)
dc vin 1.6 3.6 10m

* the sweep's end points, because meas misses the last point of a dc sweep
let output = v(vout)
let low = output[0]
let high = output[length(output) - 1]
let regulation = (high - low) * 1000
echo line_regulation_mv = $&regulation

set wr_singlescale
set wr_vecnames
wrdata line.txt output
.endc
.end
