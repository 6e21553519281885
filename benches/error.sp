untrimmed output error at 1 mA

.include spice/ldo_core.spice
.include spice/ldo.spice
.include build/netlist/output.spice
.include build/netlist/divider.spice
.include build/netlist/control.spice

.param vdd=3.3 vset=1.2
.param vrange={vset > 1.1 ? vdd : 0}

* pins, from a supply ramp
* an operating point at full supply can come out unsettled (ngspice's transient fallback), and at
* slow_cold some mismatch samples then need about 100 us to recover, so the run powers up instead.
* at slow_cold the start-up overshoot takes up to about 30 us to settle, so the error is read at 50 us
vin vin 0 pwl(0 0 10u {vdd})
vref refsource 0 0.5
rref refsource vref 10k
ibias 0 ibias dc 2u
rbias ibias 0 20meg
cbias ibias 0 1p
ven ensource 0 pwl(0 0 10u {vdd})
ren ensource en 1k
vrange rangesource 0 pwl(0 0 10u {vrange})
rrange rangesource range 1k
xdut vin 0 vref ibias en range vout ldo
vsetpoint setpoint 0 {vset}
rload vout 0 {vset / 1m}
cload vout 0 100p

.control
set num_threads=1
save v(vout) v(setpoint)
* a 50 ns step: the 240 mismatch runs at the four locked corners read the same errors as with a
* 20 ns step (within 10 nV) in less than half the time; at 100 ns 14 of 300 runs, fast_hot with
* them, stopped on a too small timestep during the ramp
tran 50n 50u
let deviation = v(vout) - v(setpoint)
meas tran early avg deviation from=44u to=45u
meas tran settled avg deviation from=49u to=50u
let error = settled * 1000
let drift = (settled - early) * 1000
echo vout_error_mv = $&error
echo drift_mv = $&drift
.endc
.end
