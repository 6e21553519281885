load regulation: VOUT against a dc sweep of the load, 0 to 20 mA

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
iload vout 0 0
cload vout 0 100p

.control
set num_threads=1
save v(vout)
dc iload 0 20m 0.25m

meas dc light find v(vout) at=0
meas dc heavy find v(vout) at=20m
let regulation = (light - heavy) * 1000
echo load_regulation_mv = $&regulation

set wr_singlescale
set wr_vecnames
let output = v(vout)
wrdata load.txt output
.endc
.end
