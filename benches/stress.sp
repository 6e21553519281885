gate stress over a supply ramp, enable, range changes and a load step

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.6 vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}
.param vother={vset > 1.1 ? 0 : vdd}

* supply ramp with en low, en high at 15 us, the other range from 35 to
* 50 us, 20 mA from 65 to 75 us, en low at 85 us, then a load that rises
* from nothing to 20 mA at the setting while disabled and is dropped at 110 us
vin vin 0 pwl(0 0 10u {vdd})
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ven ensource 0 pwl(0 0 15u 0 15.1u {vdd} 85u {vdd} 85.1u 0)
ren ensource en 1k
vrange rangesource 0 pwl(0 0 10u {vrange} 35u {vrange} 35.1u {vother} 50u {vother} 50.1u {vrange})
rrange rangesource range 1k
xdut vin 0 vref ibias en range vout ldo
iload vout 0 pwl(0 0 65u 0 65.1u 20m 75u 20m 75.1u 0)
cload vout 0 100p

* the disabled load is a conductance, since a current source would drive
* vout below ground once the regulator is off
vramp ramp 0 pwl(0 0 90u 0 100u 1 110u 1 110.1u 0)
bdisabled vout 0 i = max(v(vout), 0) * v(ramp) * 20m / {vset}

.control
set num_threads=1
tran 20n 120u
set filetype=ascii
write stress.raw
.endc
.end
