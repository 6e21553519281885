start-up from a supply ramp, from enable, and with the bias absent or late

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}
.param rload={vset / 1m}

* five copies of the regulator share one transient, each with its own pins.
* the 1 mA loads are resistors, because a current source would pull VOUT
* below ground while the regulator is still off.
vref refsource 0 0.5

* supply ramp with en tied to vin
vinramp inramp 0 pwl(0 0 10u {vdd})
rreframp refsource reframp 10k
ibiasramp 0 biasramp dc 2u
rbiasramp biasramp 0 20meg
cbiasramp biasramp 0 1p
renramp inramp enramp 1k
vrangeramp rangesourceramp 0 pwl(0 0 10u {vrange})
rrangeramp rangesourceramp rangeramp 1k
xramp inramp 0 reframp biasramp enramp rangeramp outramp ldo
rloadramp outramp 0 {rload}
cloadramp outramp 0 100p

* enable after the regulator has settled off
vinenable inenable 0 {vdd}
rrefenable refsource refenable 10k
ibiasenable 0 biasenable dc 2u
rbiasenable biasenable 0 20meg
cbiasenable biasenable 0 1p
venable ensourceenable 0 pwl(0 0 5u 0 5.1u {vdd})
renenable ensourceenable enenable 1k
vrangeenable rangesourceenable 0 {vrange}
rrangeenable rangesourceenable rangeenable 1k
xenable inenable 0 refenable biasenable enenable rangeenable outenable ldo
rloadenable outenable 0 {rload}
cloadenable outenable 0 100p
.nodeset v(outenable)=0 v(xenable.v2)={vdd}

* bias absent, no load because any load would hide a leaking pass device
vinabsent inabsent 0 pwl(0 0 10u {vdd})
rrefabsent refsource refabsent 10k
rbiasabsent biasabsent 0 20meg
cbiasabsent biasabsent 0 1p
renabsent inabsent enabsent 1k
vrangeabsent rangesourceabsent 0 pwl(0 0 10u {vrange})
rrangeabsent rangesourceabsent rangeabsent 1k
xabsent inabsent 0 refabsent biasabsent enabsent rangeabsent outabsent ldo
cloadabsent outabsent 0 100p

* bias arriving at 30 us, 20 us after the ramp
vinlate inlate 0 pwl(0 0 10u {vdd})
rreflate refsource reflate 10k
ibiaslate 0 biaslate pwl(0 0 30u 0 30.1u 2u)
rbiaslate biaslate 0 20meg
cbiaslate biaslate 0 1p
renlate inlate enlate 1k
vrangelate rangesourcelate 0 pwl(0 0 10u {vrange})
rrangelate rangesourcelate rangelate 1k
xlate inlate 0 reflate biaslate enlate rangelate outlate ldo
cloadlate outlate 0 100p

* supply ramp with en held low and the bias present, no load
vindisabled indisabled 0 pwl(0 0 10u {vdd})
rrefdisabled refsource refdisabled 10k
ibiasdisabled 0 biasdisabled dc 2u
rbiasdisabled biasdisabled 0 20meg
cbiasdisabled biasdisabled 0 1p
rendisabled endisabled 0 1k
vrangedisabled rangesourcedisabled 0 pwl(0 0 10u {vrange})
rrangedisabled rangesourcedisabled rangedisabled 1k
xdisabled indisabled 0 refdisabled biasdisabled endisabled rangedisabled outdisabled ldo
cloaddisabled outdisabled 0 100p

* KLU, not the sign-off's Sparse: on KLU every run of this bench in a whole sign-off run passed,
* with the figures of Sparse within 0.03 %, 2.4 times as fast
.option klu

.control
set num_threads=1
save v(outramp) v(outenable) v(outabsent) v(outlate) v(outdisabled)
tran 20n 80u

* final values and overshoot
meas tran finalramp avg v(outramp) from=78u to=80u
meas tran finalenable avg v(outenable) from=78u to=80u
meas tran peakramp max v(outramp) from=0 to=80u
meas tran peakenable max v(outenable) from=5u to=80u
let overshoot = max(peakramp - finalramp, peakenable - finalenable) * 1000
echo overshoot_mv = $&overshoot

* vout while the bias is missing
meas tran peakabsent max v(outabsent) from=0 to=80u
meas tran peaklate max v(outlate) from=0 to=30u
let nobias = max(peakabsent, peaklate) * 1000
echo no_bias_vout_mv = $&nobias

* vout while disabled, once the supply has settled and during its ramp
meas tran peakdisabled max v(outdisabled) from=20u to=80u
let disabledpeak = peakdisabled * 1000
echo disabled_vout_mv = $&disabledpeak
meas tran rampdisabled max v(outdisabled) from=0 to=20u
let disabledramp = rampdisabled * 1000
echo disabled_ramp_vout_mv = $&disabledramp

set wr_singlescale
set wr_vecnames
let ramp = v(outramp)
let enable = v(outenable)
let late = v(outlate)
wrdata startup.txt ramp enable late
.endc
.end
