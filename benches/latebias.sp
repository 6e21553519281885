start with a bias that arrives after VIN: steps and ramps of IBIAS, 1 mA and 100 pF

.include spice/ldo_core.spice
.include spice/ldo.spice

.param vdd=3.3 vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}
.param rload={vset / 1m}

* four copies of the regulator share one transient, each with its own pins.
* VIN ramps from 0 in 10 us. In the first three IBIAS rises from 0 to 2 uA at
* 20 us, 10 us after VIN has reached the supply, in 0.1, 5 and 20 us; in the
* last it rises over 30 us from 0, while VIN ramps. The 1 mA loads are
* resistors, because a current source would pull VOUT below ground while the
* regulator is still off.
vref refsource 0 0.5

vinstep instep 0 pwl(0 0 10u {vdd})
rrefstep refsource refstep 10k
ibiasstep 0 biasstep pwl(0 0 20u 0 20.1u 2u)
rbiasstep biasstep 0 20meg
cbiasstep biasstep 0 1p
renstep instep enstep 1k
vrangestep rangesourcestep 0 pwl(0 0 10u {vrange})
rrangestep rangesourcestep rangestep 1k
xstep instep 0 refstep biasstep enstep rangestep outstep ldo
rloadstep outstep 0 {rload}
cloadstep outstep 0 100p

vinfive infive 0 pwl(0 0 10u {vdd})
rreffive refsource reffive 10k
ibiasfive 0 biasfive pwl(0 0 20u 0 25u 2u)
rbiasfive biasfive 0 20meg
cbiasfive biasfive 0 1p
renfive infive enfive 1k
vrangefive rangesourcefive 0 pwl(0 0 10u {vrange})
rrangefive rangesourcefive rangefive 1k
xfive infive 0 reffive biasfive enfive rangefive outfive ldo
rloadfive outfive 0 {rload}
cloadfive outfive 0 100p

vintwenty intwenty 0 pwl(0 0 10u {vdd})
rreftwenty refsource reftwenty 10k
ibiastwenty 0 biastwenty pwl(0 0 20u 0 40u 2u)
rbiastwenty biastwenty 0 20meg
cbiastwenty biastwenty 0 1p
rentwenty intwenty entwenty 1k
vrangetwenty rangesourcetwenty 0 pwl(0 0 10u {vrange})
rrangetwenty rangesourcetwenty rangetwenty 1k
xtwenty intwenty 0 reftwenty biastwenty entwenty rangetwenty outtwenty ldo
rloadtwenty outtwenty 0 {rload}
cloadtwenty outtwenty 0 100p

vinslow inslow 0 pwl(0 0 10u {vdd})
rrefslow refsource refslow 10k
ibiasslow 0 biasslow pwl(0 0 30u 2u)
rbiasslow biasslow 0 20meg
cbiasslow biasslow 0 1p
renslow inslow enslow 1k
vrangeslow rangesourceslow 0 pwl(0 0 10u {vrange})
rrangeslow rangesourceslow rangeslow 1k
xslow inslow 0 refslow biasslow enslow rangeslow outslow ldo
rloadslow outslow 0 {rload}
cloadslow outslow 0 100p
.csparam vset={vset}

.control
set num_threads=1
save v(outstep) v(outfive) v(outtwenty) v(outslow)
tran 50n 82u

* each copy from 60 us after its bias starts to rise, for 2 us: the largest
* distance from the setting, either way. A run that stops before 82 us, or an
* output that the run lacks, leaves the figure at 1e6 mV, a miss.
let complete = time[length(time) - 1] gt 81.99e-6
let farstep = 1e6
meas tran highstep max v(outstep) from=80u to=82u
meas tran lowstep min v(outstep) from=80u to=82u
let abovestep = (highstep - vset) * 1000
let belowstep = (vset - lowstep) * 1000
let farstep = (abovestep + belowstep + abs(abovestep - belowstep)) / 2
let farstep = complete * farstep + (1 - complete) * 1e6
echo late_bias_step_mv = $&farstep
let farfive = 1e6
meas tran highfive max v(outfive) from=80u to=82u
meas tran lowfive min v(outfive) from=80u to=82u
let abovefive = (highfive - vset) * 1000
let belowfive = (vset - lowfive) * 1000
let farfive = (abovefive + belowfive + abs(abovefive - belowfive)) / 2
let farfive = complete * farfive + (1 - complete) * 1e6
echo late_bias_five_mv = $&farfive
let fartwenty = 1e6
meas tran hightwenty max v(outtwenty) from=80u to=82u
meas tran lowtwenty min v(outtwenty) from=80u to=82u
let abovetwenty = (hightwenty - vset) * 1000
let belowtwenty = (vset - lowtwenty) * 1000
let fartwenty = (abovetwenty + belowtwenty + abs(abovetwenty - belowtwenty)) / 2
let fartwenty = complete * fartwenty + (1 - complete) * 1e6
echo late_bias_twenty_mv = $&fartwenty
let farslow = 1e6
meas tran highslow max v(outslow) from=60u to=62u
meas tran lowslow min v(outslow) from=60u to=62u
let aboveslow = (highslow - vset) * 1000
let belowslow = (vset - lowslow) * 1000
let farslow = (aboveslow + belowslow + abs(aboveslow - belowslow)) / 2
let farslow = complete * farslow + (1 - complete) * 1e6
echo late_bias_slow_mv = $&farslow
let worst = (farstep + farfive + abs(farstep - farfive)) / 2
let worst = (worst + fartwenty + abs(worst - fartwenty)) / 2
let worst = (worst + farslow + abs(worst - farslow)) / 2
echo late_bias_error_mv = $&worst
.endc
.end
