recovery from dropout: VIN down to 1.2 V and back, 10 us ramps, 100 pF

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2 iload=0
.param rtovin={vset > 1.1 ? 1e3 : 1e12}
.param rtognd={vset > 1.1 ? 1e12 : 1e3}

* en and range follow vin through their pin resistors, so no pin rises above the supply
vin vin 0 pwl(0 {vdd} 3u {vdd} 13u 1.2 16u 1.2 26u {vdd})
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

.control
set num_threads=1
save v(vout)
tran 5n 40u

* from the start of the rising ramp to 14 us after its end
meas tran highest max v(vout) from=16u to=40u
let recovery = (highest - vset) * 1000
echo recovery_overshoot_mv = $&recovery
.endc
.end
