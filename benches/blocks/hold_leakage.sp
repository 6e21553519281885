current that the dropout hold puts into v1 in regulation, schematic only

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=1.6 vset=1.2 iload=20m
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
iload vout 0 {iload}
cload vout 0 100p

.control
set num_threads=1
* the kit devices inside xhp and xsb keep these names only in the schematic netlist
save v(vout) v(setpoint) @n.xdut.xcore.xhold.xhp.nsg13_hv_pmos[ids] @n.xdut.xcore.xhold.xsb.nsg13_hv_pmos[ids]
tran 10n 20u

meas tran holdcurrent avg @n.xdut.xcore.xhold.xhp.nsg13_hv_pmos[ids] from=15u to=20u
meas tran sensecurrent avg @n.xdut.xcore.xhold.xsb.nsg13_hv_pmos[ids] from=15u to=20u
let leakage = holdcurrent * 1e9
let sense = sensecurrent * 1e9
echo hold_leakage_na = $&leakage
echo vsd_sense_na = $&sense

* the leakage means nothing unless vout is in regulation
meas tran settled avg v(vout) from=15u to=20u
let offset = (settled - v(setpoint)[0]) * 1000
echo vout_error_mv = $&offset
.endc
.end
