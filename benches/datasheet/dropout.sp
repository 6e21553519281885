dropout at one load from a slow supply ramp down to 1.1 V

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=1.6 vset=1.2 iload=20m
.param tstop={20u + (vdd - 1.1) * 400u}
.param rtovin={vset > 1.1 ? 1e3 : 1e12}
.param rtognd={vset > 1.1 ? 1e12 : 1e3}

* supply held, then down at 2.5 mV/us from any corner's supply, the sign-off dropout bench's slope
vin vin 0 pwl(0 {vdd} 20u {vdd} {tstop} 1.1)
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
.csparam tstop={tstop}
iload vout 0 {iload}
cload vout 0 100p

.control
set num_threads=1
save v(vin) v(vout)
tran 100n $&tstop

set wr_singlescale
set wr_vecnames
let supply = v(vin)
let output = v(vout)
wrdata dropout.txt supply output
.endc
.end
