en falls once the regulator has settled: from regulation, en low at 2 us with a 100 ns edge

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2 loaded=1
.param vrange={vset > 1.1 ? vdd : 0}
* loaded: 1 mA through a resistor, with 100 pF; else no load and no capacitance
.param rload={loaded > 0.5 ? vset / 1m : 1e12}
.param cload={loaded > 0.5 ? 100p : 1e-18}

* pins
vin vin 0 {vdd}
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ven ensource 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
ren ensource en 1k
vrange rangesource 0 {vrange}
rrange rangesource range 1k
xdut vin 0 vref ibias en range vout ldo
.nodeset v(vout)={vset} v(xdut.v2)={vdd - 0.9}
rload vout 0 {rload}
cload vout 0 {cload}

.control
set num_threads=1
save v(vout)
* steps of up to 20 ns: every figure of the sign-off's 24 runs read within 0.002 mV of a
* 5 ns cap, in a third of the time
tran 5n 30u 0 20n

* from 20 us after en falls to the end
meas tran highest max v(vout) from=22.1u to=30u
let heldmv = highest * 1000
echo disabled_after_mv = $&heldmv
.endc
.end
