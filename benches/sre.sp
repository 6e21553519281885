undershoot with the booster gates free and held at their dc level

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}

* shared reference and enable
vref refsource 0 0.5
ven ensource 0 {vdd}
vrange rangesource 0 {vrange}

* regulator as it is
vinfree infree 0 {vdd}
rreffree refsource reffree 10k
ibiasfree 0 biasfree dc 2u
rbiasfree biasfree 0 20meg
cbiasfree biasfree 0 1p
renfree ensource enfree 1k
rrangefree rangesource rangefree 1k
xfree infree 0 reffree biasfree enfree rangefree outfree ldo
iloadfree outfree 0 pwl(0 0 1u 0 1.1u 20m)
cloadfree outfree 0 100p

* the blocks of ldo, with 1 uF on the gates of boosters a and b
vinheld inheld 0 {vdd}
rrefheld refsource refheld 10k
ibiasheld 0 biasheld dc 2u
rbiasheld biasheld 0 20meg
cbiasheld biasheld 0 1p
renheld ensource enheld 1k
rrangeheld rangesource rangeheld 1k
xcore inheld 0 refheld biasheld feedback outheld v2 vff bvi gatea gateb vl pdn ldo_core
xoutput inheld 0 v2 vff outheld pub vl vf pdn gateb gatea output
xdivider outheld 0 feedback sel12 sel10 divider
xcontrol inheld 0 enheld rangeheld bvi vl vf pdn pub sel12 sel10 control
cholda gatea 0 1u
choldb gateb 0 1u
iloadheld outheld 0 pwl(0 0 1u 0 1.1u 20m)
cloadheld outheld 0 100p
.nodeset v(outfree)={vset} v(outheld)={vset}

* KLU, not the sign-off's Sparse: on KLU every run of this bench in a whole sign-off run passed,
* with the figures of Sparse within 0.01 %, 1.4 times as fast
.option klu

.control
set num_threads=1
save v(outfree) v(outheld)
tran 1n 4u

meas tran idlefree avg v(outfree) from=0.5u to=1u
meas tran lowestfree min v(outfree) from=1u to=4u
meas tran idleheld avg v(outheld) from=0.5u to=1u
meas tran lowestheld min v(outheld) from=1u to=4u
let free = (idlefree - lowestfree) * 1000
let held = (idleheld - lowestheld) * 1000
let reduction = (held - free) / held * 100
echo undershoot_free_mv = $&free
echo undershoot_held_mv = $&held
echo reduction_pct = $&reduction
.endc
.end
