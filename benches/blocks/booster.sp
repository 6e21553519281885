v2 charge budget and booster a charge on the rising edge of a 0 to 20 mA step into 100 pF, schematic only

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
.include build/netlist/hold.spice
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

* a second copy held at 20 mA gives the settled v2 at full load from the same operating point
ibiasloaded 0 ibiasloaded dc 2u
rbiasloaded ibiasloaded 0 20meg
cbiasloaded ibiasloaded 0 1p
xloaded vin 0 vref ibiasloaded en range voutloaded ldo
.nodeset v(voutloaded)={vset}
iloaded voutloaded 0 20m
cloaded voutloaded 0 100p

.control
set num_threads=1
* the kit device inside xba keeps this name only in the schematic netlist
save v(vout) v(xdut.v2) v(xloaded.v2) @n.xdut.xcore.xstage2.xba.nsg13_hv_nmos[ids]
tran 1n 1.4u

* charge above the standing current, from the start of the edge to 100 ns after its end
let booster = @n.xdut.xcore.xstage2.xba.nsg13_hv_nmos[ids]
meas tran standing avg booster from=0.5u to=1u
let boost = booster - standing
meas tran boostcharge integ boost from=1u to=1.2u
let standing_ua = standing * 1e6
let charge = boostcharge * 1e12
echo booster_a_standing_ua = $&standing_ua
echo booster_a_charge_pc = $&charge

* v2's travel and what the edge achieved
meas tran v2idle avg v(xdut.v2) from=0.5u to=1u
meas tran v2loaded avg v(xloaded.v2) from=0.5u to=1u
meas tran v2edge find v(xdut.v2) at=1.1u
meas tran voutidle avg v(vout) from=0.5u to=1u
meas tran voutedge find v(vout) at=1.1u
meas tran voutlater find v(vout) at=1.3u
let v2_travel_mv = (v2idle - v2loaded) * 1000
let v2_edge_fraction = (v2idle - v2edge) / (v2idle - v2loaded)
let vout_drop_mv = (voutidle - voutedge) * 1000
let recovery_mv_per_us = (voutlater - voutedge) * 1000 / 0.2
echo v2_travel_mv = $&v2_travel_mv
echo v2_edge_fraction = $&v2_edge_fraction
echo vout_drop_at_edge_end_mv = $&vout_drop_mv
echo recovery_mv_per_us = $&recovery_mv_per_us
.endc
.end
