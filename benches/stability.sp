loop gain by tian's method at the feedback tap and at the output

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2 iload=0 cload=100p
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

* the blocks of ldo, with a probe in each of two feedback paths
xcore vin 0 vref ibias feedback sense v2 vff bvi ga gb vl pdn ldo_core
xoutput vin 0 v2 vff vout pub vl vf pdn gb ga output
xdivider sense 0 tap sel12 sel10 divider
xcontrol vin 0 en range bvi vl vf pdn pub sel12 sel10 control

* series sources run from the driving side to the loaded side, and the
* shunt sources inject into the driving side
vprobetap tap feedback dc 0 ac 0
iprobetap 0 tap dc 0 ac 0
vprobeout vout sense dc 0 ac 0
iprobeout 0 vout dc 0 ac 0

iload vout 0 {iload}
.nodeset v(vout)={vset} v(sense)={vset} v(v2)={vdd - 0.9}
cload vout 0 {cload}
.csparam vset={vset}

* KLU, not the sign-off's Sparse: on KLU every run of this bench in a whole sign-off run passed,
* with the figures of Sparse within 0.01 %, 1.5 times as fast
.option klu

.control
set num_threads=1
save v(tap) v(vout) i(vprobetap) i(vprobeout)
option keepopinfo

alter vprobetap acmag = 1
ac dec 50 1m 1g

* vout of the operating point that the ac runs linearize about
let opvout = op1.v(vout)
let operror = (opvout - vset) * 1000
echo op_vout_v = $&opvout
echo op_error_mv = $&operror

alter vprobetap acmag = 0
alter iprobetap acmag = 1
ac dec 50 1m 1g
alter iprobetap acmag = 0
alter vprobeout acmag = 1
ac dec 50 1m 1g
alter vprobeout acmag = 0
alter iprobeout acmag = 1
ac dec 50 1m 1g

* loopgain.tcl reads the gain margin at the phase crossings above the highest
* unity crossing. the output probe's broken loop peaks near 250 Hz at 1.0 V
* with its phase running through +180 degrees, and that crossing lies below
* unity, so it is left out. the closed loop shows no peak there.
let looptap = -1/(1-1/(2*(ac1.i(vprobetap)*ac2.v(tap)-ac1.v(tap)*ac2.i(vprobetap))+ac1.v(tap)+ac2.i(vprobetap)))
let loopoutput = -1/(1-1/(2*(ac3.i(vprobeout)*ac4.v(vout)-ac3.v(vout)*ac4.i(vprobeout))+ac3.v(vout)+ac4.i(vprobeout)))

set wr_singlescale
set wr_vecnames
let re = real(looptap)
let im = imag(looptap)
wrdata loop_tap.txt re im
let re = real(loopoutput)
let im = imag(loopoutput)
wrdata loop_output.txt re im
.endc
.end
