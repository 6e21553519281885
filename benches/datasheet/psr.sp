supply rejection against frequency at 20 mA into 100 pF

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}

* pins, with the ac stimulus on the supply alone
vin vin 0 dc {vdd} ac 1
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
iload vout 0 20m
cload vout 0 100p
.csparam vset={vset}

.control
set num_threads=1
save v(vout)
option keepopinfo
ac dec 20 10 100meg

let opvout = op1.v(vout)
let operror = (opvout - vset) * 1000
echo op_error_mv = $&operror

* the sign-off psr row reads the same point
meas ac transfer find vdb(vout) at=1k
let rejection1k = -transfer
echo psr_db = $&rejection1k

set wr_singlescale
set wr_vecnames
let rejection = -vdb(vout)
wrdata psr.txt rejection
.endc
.end
