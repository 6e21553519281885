control block testbench: truth table, gate stress, supply ramp and bias sweep

.param vdd=3.3
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/control/control.spice
* without rshunt the run at ff, -40 C and 3.6 V stopped on a too-small timestep
* at the EN pin. 1e12 Ohm from every node to ground moves no figure.
.options method=gear reltol=1e-4 rshunt=1e12

* pins through 1 kOhm, bias current with 20 MOhm to VSS, next-stage loads;
* PDN drives the output block's pull-down and the gate of drive A's 320u/0.5u
* supply switch in stage 2
.subckt rig supply endrive rangedrive biasdrive
vsense supply vin 0
vground vss 0 0
ren endrive en 1k
rrange rangedrive range 1k
* BVI comes from a copy of the bias block's 2/4 um PMOS output leg, mirroring
* the bench's current, so that it stops at the supply as in the regulator
gbias biasgate vss biasdrive vss 1e-6
xbiasin biasgate biasgate supply supply sg13_hv_pmos w=2u l=4u ng=1 m=1
xbiasout bvimirror biasgate supply supply sg13_hv_pmos w=2u l=4u ng=1 m=1
vbvi bvimirror bvi 0
rbias bvi vss 20meg
vtap tap vss 0.5
xdut vin vss en range bvi vl vf pdn pub sel12 sel10 control
xpullup supply pub supply supply sg13_hv_pmos w=10u l=0.5u ng=1 m=1
xtap12 tap sel12 tap vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
xtap10 tap sel10 tap vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
xpulldown vl pdn vl vss sg13_hv_nmos w=20u l=0.6u ng=2 m=1
xswitch supply pdn supply supply sg13_hv_pmos w=320u l=0.5u ng=32 m=1
.ends

* truth table, 3 us a state, one input moving at each step
vtable tablesupply 0 {vdd}
ventable tableen 0 pwl(0 0 6u 0 6.1u {vdd} 15u {vdd} 15.1u 0 21u 0 21.1u {vdd}
+ 27u {vdd} 27.1u 0 33u 0 33.1u {vdd} 39u {vdd} 39.1u 0)
vrangetable tablerange 0 pwl(0 0 9u 0 9.1u {vdd} 24u {vdd} 24.1u 0 36u 0 36.1u {vdd}
+ 42u {vdd} 42.1u 0)
vbiastable tablebias 0 pwl(0 0 3u 0 3.1u 1 12u 1 12.1u 0 18u 0 18.1u 1 30u 1 30.1u 0)
xtable tablesupply tableen tablerange tablebias rig

* supply ramp with EN tied to the supply and no bias
vramp rampsupply 0 pwl(0 0 10u {vdd})
xramp rampsupply rampsupply 0 0 rig

* bias current swept up to 0.8 uA and back, enabled
vsweep sweepsupply 0 {vdd}
vsweepbias sweepbias 0 pwl(0 0 22u 0.8 44u 0)
xsweep sweepsupply sweepsupply 0 sweepbias rig

.control
set num_threads=1
tran 20n 45u
let broken = 0

* a run that stops early is caught by this figure
let finish = 1e6 * time[length(time) - 1]
echo tran_end_us = $&finish

* gate stress
* one entry a MOS of the block, as name, gate, drain and source on rig-level nets
set table = ( mtop vf vf vin )
set table = ( $table mbot vl vl vf )
set table = ( $table mfloor vl vl vss )
set table = ( $table menpass vl xdut.en_pass en )
set table = ( $table menp xdut.en_pass xdut.en_inv vin )
set table = ( $table menn xdut.en_pass xdut.en_inv vl )
set table = ( $table menkeep xdut.en_inv xdut.en_pass vl )
set table = ( $table menhp xdut.en_inv xdut.enh vin )
set table = ( $table menhn xdut.en_inv xdut.enh vl )
set table = ( $table mrgpass vl xdut.range_pass range )
set table = ( $table mrgp xdut.range_pass xdut.range_inv vin )
set table = ( $table mrgn xdut.range_pass xdut.range_inv vl )
set table = ( $table mrgkeep xdut.range_inv xdut.range_pass vl )
set table = ( $table msel12p xdut.range_inv sel12 vin )
set table = ( $table msel12n xdut.range_inv sel12 vl )
set table = ( $table msel10p xdut.range_pass sel10 vin )
set table = ( $table msel10n xdut.range_pass sel10 vl )
set table = ( $table mcl12a sel12 sel12 xdut.sel12_mid )
set table = ( $table mcl12b xdut.sel12_mid xdut.sel12_mid xdut.sel12_low )
set table = ( $table mcl12c xdut.sel12_low xdut.sel12_low vss )
set table = ( $table mcl10a sel10 sel10 xdut.sel10_mid )
set table = ( $table mcl10b xdut.sel10_mid xdut.sel10_mid xdut.sel10_low )
set table = ( $table mcl10c xdut.sel10_low xdut.sel10_low vss )
set table = ( $table mleak xdut.leak_gate bvi vl )
set table = ( $table mclamp1 bvi bvi xdut.clamp_mid )
set table = ( $table mclamp2 xdut.clamp_mid xdut.clamp_mid xdut.clamp_low )
set table = ( $table mclamp3 xdut.clamp_low xdut.clamp_low xdut.clamp_bot )
set table = ( $table mclamp4 xdut.clamp_bot xdut.clamp_bot vss )
set table = ( $table msense bvi xdut.bias_bad vl )
set table = ( $table mload vl xdut.bias_bad vin )
set table = ( $table mokp xdut.bias_bad xdut.bias_ok vin )
set table = ( $table mokn xdut.bias_bad xdut.bias_ok vl )
set table = ( $table mgatep vl xdut.leak_gate vin )
set table = ( $table mgatep2 xdut.gate_mid xdut.gate_mid xdut.leak_gate )
set table = ( $table mgaten xdut.gate_mid xdut.gate_mid vl )
set table = ( $table mnandpa xdut.enh pdn vin )
set table = ( $table mnandpb xdut.bias_ok pdn vin )
set table = ( $table mnandna xdut.enh pdn xdut.nand_mid )
set table = ( $table mnandnb xdut.bias_ok xdut.nand_mid vl )
set table = ( $table mpubp pdn pub vin )
set table = ( $table mpubn pdn pub vl )

* a net that is not found leaves the -1 in place and is counted
let stress = 0
set worst = none
foreach rig xtable xramp xsweep
  let k = 0
  while k < $#table / 4
    let index = 4 * k + 1
    set device = $table[$&index]
    let index = index + 1
    set gate = {$rig}.$table[$&index]
    let index = index + 1
    set drain = {$rig}.$table[$&index]
    let index = index + 1
    set source = {$rig}.$table[$&index]
    let pair = -1
    let pair = vecmax(abs(v($gate) - v($source)))
    if pair < 0
      let broken = broken + 1
    end
    if pair > stress
      let stress = pair
      set worst = $device
    end
    let pair = -1
    let pair = vecmax(abs(v($gate) - v($drain)))
    if pair < 0
      let broken = broken + 1
    end
    if pair > stress
      let stress = pair
      set worst = $device
    end
    let k = k + 1
  end
end
echo stress_max_v = $&stress
echo stress_worst_device $worst
echo missing_nets = $&broken

* floor rail over every run
let headroom = 0
foreach rig xtable xramp xsweep
  let runhead = vecmax(v({$rig}.vin) - v({$rig}.vl))
  if runhead > headroom
    let headroom = runhead
  end
end
echo headroom_max_v = $&headroom

* supply ramp
* the VIN reached when PUB last left its low band, 0 if it never did
let away = (v(xramp.pub) - v(xramp.vl)) - 0.1 * (v(xramp.vin) - v(xramp.vl))
let release = vecmax((away gt 0) * v(xramp.vin))
echo ramp_release_vin_v = $&release
meas tran rampvin find v(xramp.vin) at=44u
meas tran rampvl find v(xramp.vl) at=44u
meas tran rampenh find v(xramp.xdut.enh) at=44u
meas tran ramppub find v(xramp.pub) at=44u
let rampswing = rampvin - rampvl
let rampenherror = 100 * (rampvin - rampenh) / rampswing
let ramppuberror = 100 * (ramppub - rampvl) / rampswing
if ramppuberror > rampenherror
  let rampenherror = ramppuberror
end
echo ramp_end_error_pct = $&rampenherror

* bias-valid threshold
* net current into BVI where PUB crosses mid-swing on the 36 nA/us sweep, so
* each figure includes the detector's response time
let margin = v(xsweep.pub) - (v(xsweep.vin) + v(xsweep.vl)) / 2
let biason = -1
meas tran turnon when margin=0 rise=1
meas tran turnondrive find i(v.xsweep.vbvi) at=turnon
meas tran turnonbvi find v(xsweep.bvi) at=turnon
let biason = 1e6 * turnondrive - turnonbvi / 20
echo bias_on_ua = $&biason
let biasoff = -1
meas tran turnoff when margin=0 fall=1
meas tran turnoffdrive find i(v.xsweep.vbvi) at=turnoff
meas tran turnoffbvi find v(xsweep.bvi) at=turnoff
let biasoff = 1e6 * turnoffdrive - turnoffbvi / 20
echo bias_off_ua = $&biasoff

* the sweep crosses the threshold once each way: the times that PUB rises past
* 75% of VIN - VL and falls below 25% of it. A detector that cycles near its
* threshold moves PUB many times; at 3.3 and 3.6 V it can bounce once as PDN
* first falls
let pubhigh = (v(xsweep.pub) - v(xsweep.vl)) gt 0.75 * (v(xsweep.vin) - v(xsweep.vl))
let publow = (v(xsweep.pub) - v(xsweep.vl)) lt 0.25 * (v(xsweep.vin) - v(xsweep.vl))
let last = length(pubhigh) - 1
let steps = pubhigh[1,last] - pubhigh[0,last - 1]
let sweeprises = mean(steps gt 0.5) * last
let steps = publow[1,last] - publow[0,last - 1]
let sweepfalls = mean(steps gt 0.5) * last
echo sweep_pub_rises = $&sweeprises
echo sweep_pub_falls = $&sweepfalls

* truth table
* state k starts at 3 us times k with one input edge; the outputs are judged at
* the deadline after it (1 us for a pin, 2 us for BVI) and just before the next
* edge, and each output that moves is timed to its last mid-swing crossing
linearize v(xtable.vin) v(xtable.vl) v(xtable.vf) v(xtable.xdut.enh) v(xtable.pdn) v(xtable.pub) v(xtable.sel12) v(xtable.sel10) v(xtable.en) v(tableen) v(xtable.range) v(tablerange) i(v.xtable.vsense)
compose stateen values 0 0 1 1 1 0 0 1 1 0 0 1 1 0 0
compose staterange values 0 0 0 1 1 1 1 1 0 0 0 0 1 1 0
compose statebias values 0 1 1 1 0 0 1 1 1 1 0 0 0 0 0
compose deadline values 2.95e-6 2e-6 1e-6 1e-6 2e-6 1e-6 2e-6 1e-6 1e-6 1e-6 2e-6 1e-6 1e-6 1e-6 1e-6
let spacing = time[1] - time[0]
let middle = (v(xtable.vin) + v(xtable.vl)) / 2
let wants = 0 * vector(5)
let errors = 0 * vector(5)
let worstlevel = 0
let failures = 0
let pinresponse = 0
let biasresponse = 0
let iqmax = 0
let iqmin = 1e9
let pinmax = 0
let vlmin = 10
let vlmax = -10
let floorstepmin = 10
let floorstepmax = -10
let k = 0
while k < 15
  let before = wants
  let wants[0] = stateen[k]
  let wants[1] = 1 - stateen[k] * statebias[k]
  let wants[2] = staterange[k]
  let wants[3] = 1 - staterange[k]
  let wants[4] = stateen[k] * statebias[k]
  let edge = 3e-6 * k

  * levels, in the order enh pdn sel12 sel10 pub
  let pass = 0
  while pass < 2
    let instant = edge + 2.95e-6
    if pass = 0
      let instant = edge + deadline[k]
    end
    let i = floor(instant / spacing + 0.5)
    let top = v(xtable.vin)[i]
    let bottom = v(xtable.vl)[i]
    let swing = top - bottom
    * the select lines are clamped near 2.7 V, so they are held to 2.4 V where vin is higher
    let clamped = top
    if clamped > 2.4
      let clamped = 2.4
    end
    let j = 0
    foreach output xdut.enh pdn sel12 sel10 pub
      let high = top
      if j = 2 or j = 3
        let high = clamped
      end
      let errors[j] = wants[j] * (high - v(xtable.$output)[i]) + (1 - wants[j]) * (v(xtable.$output)[i] - bottom)
      if errors[j] < 0
        let errors[j] = 0
      end
      let j = j + 1
    end
    let level = 100 * vecmax(errors) / swing
    if level > worstlevel
      let worstlevel = level
    end
    if level > 10
      let failures = failures + 1
    end
    let pass = pass + 1
  end

  * response times
  let j = 0
  foreach output xdut.enh pdn sel12 sel10 pub
    if k > 0 and abs(wants[j] - before[j]) > 0.5
      let direction = 2 * wants[j] - 1
      let wrong = (time ge edge) * (time lt edge + 2.9e-6) * ((direction * (v(xtable.$output) - middle)) le 0)
      let response = 1e6 * (vecmax(wrong * time) - edge)
      if abs(statebias[k] - statebias[k - 1]) > 0.5
        if response > biasresponse
          let biasresponse = response
        end
      else
        if response > pinresponse
          let pinresponse = response
        end
      end
    end
    let j = j + 1
  end

  * static values just before the next edge
  let iq = 1e6 * i(v.xtable.vsense)[i]
  if iq > iqmax
    let iqmax = iq
  end
  if iq < iqmin
    let iqmin = iq
  end
  let pin = 1e6 * abs(v(tableen)[i] - v(xtable.en)[i])
  if pin > pinmax
    let pinmax = pin
  end
  let pin = 1e6 * abs(v(tablerange)[i] - v(xtable.range)[i])
  if pin > pinmax
    let pinmax = pin
  end
  if bottom < vlmin
    let vlmin = bottom
  end
  if bottom > vlmax
    let vlmax = bottom
  end
  let floorstep = v(xtable.vf)[i] - bottom
  if floorstep < floorstepmin
    let floorstepmin = floorstep
  end
  if floorstep > floorstepmax
    let floorstepmax = floorstep
  end
  let k = k + 1
end
echo level_error_pct = $&worstlevel
echo level_failures = $&failures
echo pin_response_max_us = $&pinresponse
echo bias_response_max_us = $&biasresponse
echo iq_max_ua = $&iqmax
echo iq_min_ua = $&iqmin
echo pin_current_max_na = $&pinmax
echo vl_min_v = $&vlmin
echo vl_max_v = $&vlmax
echo vf_above_vl_min_v = $&floorstepmin
echo vf_above_vl_max_v = $&floorstepmax

.endc
.end
