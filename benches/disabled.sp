supply current with en low and the bias present, no load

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
ven ensource 0 0
ren ensource en 1k
vrange rangesource 0 {vrange}
rrange rangesource range 1k
xdut vin 0 vref ibias en range vout ldo
.nodeset v(vout)=0
cload vout 0 100p

.control
set num_threads=1
save v(vout) i(vin)
tran 10n 20u

* the 2 uA bench bias is added, since it flows from its own source
meas tran supply avg i(vin) from=10u to=20u
let disabled = -supply * 1e6 + 2
echo disabled_ua = $&disabled

meas tran held avg v(vout) from=10u to=20u
let heldmv = held * 1000
echo disabled_vout_mv = $&heldmv
.endc
.end
