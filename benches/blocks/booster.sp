booster a charge on the rising edge of a 0 to 20 mA step into 100 pF, schematic only

.param vdd=3.3
.param vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/bias.spice
.include build/netlist/stage1.spice
.include build/netlist/stage2.spice
.include build/netlist/output.spice
.include build/netlist/divider.spice
.include build/netlist/control.spice
.include spice/ldo_core.spice
.include spice/ldo.spice
.options method=gear reltol=1e-4 rshunt=1e12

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

* the rising edge of the load step bench
iload vout 0 pwl(0 0 1u 0 1.1u 20m)
cload vout 0 100p

.control
set num_threads=1
* the kit device inside xba keeps this name only in the schematic netlist
save v(vout) @n.xdut.xcore.xstage2.xba.nsg13_hv_nmos[ids]
tran 1n 1.3u

* charge above the standing current, from the start of the edge to 100 ns after its end
let booster = @n.xdut.xcore.xstage2.xba.nsg13_hv_nmos[ids]
meas tran standing avg booster from=0.5u to=1u
let boost = booster - standing
meas tran boostcharge integ boost from=1u to=1.2u
let standing_ua = standing * 1e6
let charge = boostcharge * 1e12
echo booster_a_standing_ua = $&standing_ua
echo booster_a_charge_pc = $&charge
.endc
.end
