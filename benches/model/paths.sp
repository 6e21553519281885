model bench: the v2 pull-down and the release pull-up as blocks, v2 and vff held at the operating point

vin vin 0 {vdd}
ibias 0 ibias dc 2u
xbias vin 0 ibias nsd ncas pb bvi bias

* pull-down: vout falls at 2 and 4 mV/ns for 100 ns and at 30 mV/ns for 10 ns, from 100 ns
xslow vin 0 voutslow v2slow pb ibias pulldown
vvoutslow voutslow 0 pwl(0 @vout_q@ 100n @vout_q@ 200n {@vout_q@ - 0.2})
vv2slow v2slow 0 dc @v2_q@
xmid vin 0 voutmid v2mid pb ibias pulldown
vvoutmid voutmid 0 pwl(0 @vout_q@ 100n @vout_q@ 200n {@vout_q@ - 0.4})
vv2mid v2mid 0 dc @v2_q@
xfast vin 0 voutfast v2fast pb ibias pulldown
vvoutfast voutfast 0 pwl(0 @vout_q@ 100n @vout_q@ 110n {@vout_q@ - 0.3})
vv2fast v2fast 0 dc @v2_q@

* release: vout steps up by 80, 120 and 200 mV in 5 ns at 100 ns; its v1 gate is held at vin,
* so the switch on it conducts as in regulation, and its cascodes sit on ncas and the floor rail
vv1 v1 0 {vdd}
vvl vl 0 {max(0, vdd - 3.0)}
xmore vin 0 voutmore v2more vffmore pb ibias v1 ncas vl release
vvoutmore voutmore 0 pwl(0 @vout_q@ 100n @vout_q@ 105n {@vout_q@ + 0.12})
vv2more v2more 0 dc @v2_q@
vvffmore vffmore 0 dc @vff_q@
xstep vin 0 voutstep v2step vffstep pb ibias v1 ncas vl release
vvoutstep voutstep 0 pwl(0 @vout_q@ 100n @vout_q@ 105n {@vout_q@ + 0.08})
vv2step v2step 0 dc @v2_q@
vvffstep vffstep 0 dc @vff_q@
xlarge vin 0 voutlarge v2large vfflarge pb ibias v1 ncas vl release
vvoutlarge voutlarge 0 pwl(0 @vout_q@ 100n @vout_q@ 105n {@vout_q@ + 0.2})
vv2large v2large 0 dc @v2_q@
vvfflarge vfflarge 0 dc @vff_q@

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 400n 0 0.5n
let down_slow = -i(vv2slow)
let down_mid = -i(vv2mid)
let down_fast = -i(vv2fast)
let up_more = i(vv2more)
let up_step = i(vv2step)
let up_large = i(vv2large)
let up_vff = i(vvffstep)
let level = v(xstep.lh)
wrdata paths.txt down_slow down_mid down_fast up_step up_more up_large up_vff level
.endc
.end
