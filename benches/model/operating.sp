model bench: operating point of the regulator at no load, 1.2 V setting

* pins
vin vin 0 {vdd}
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ven ensource 0 {vdd}
ren ensource en 1k
vrange rangesource 0 {vdd}
rrange rangesource range 1k

xcore vin 0 vref ibias fb vout v2 vff bvi ga gb vl pdn ldo_core
xoutput vin 0 v2 vff vout pub vl vf pdn gb ga output
xdivider vout 0 fb sel12 sel10 divider
xcontrol vin 0 en range bvi vl vf pdn pub sel12 sel10 control
cload vout 0 100p
.nodeset v(vout)=1.2

.control
op
let vout_q = v(vout)
let v2_q = v(v2)
let vff_q = v(vff)
let fb_q = v(fb)
let ga_q = v(ga)
let gb_q = v(gb)
let vref_q = v(vref)
echo vout_q = $&vout_q
echo v2_q = $&v2_q
echo vff_q = $&vff_q
echo fb_q = $&fb_q
echo ga_q = $&ga_q
echo gb_q = $&gb_q
echo vref_q = $&vref_q
.endc
.end
