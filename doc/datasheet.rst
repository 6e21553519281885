===========
Elevon-rail
===========

Output-capacitorless low-dropout regulator on IHP SG13G2.

Description
===========

Elevon-rail supplies a digital domain at 1.2 V or 1.0 V from an input of 1.6 to 3.6 V. It delivers 0 to 20 mA into 0 to 100 pF from -40 to 125 C and needs no external capacitor. The RANGE pin selects the output setting and the EN pin turns the regulator on.

The error amplifier has three stages with transconductance-with-capacitances feedback compensation (TCFC) and drives a push-pull output, a 3.5 mm pass PMOS with a feed-forward NMOS. Slew-rate enhancement holds the output through a fast load step. The compensation capacitors Cm and Ct couple an output spike onto current boosters whose gates are driven the opposite way, so the boosters discharge or charge the pass gate during the step and return to their bias once VOUT has settled. The architecture follows "An Output-Capacitorless Low-Dropout Regulator with Slew-Rate Enhancement" (Ni et al., Micromachines 13, 2022), sections 2 and 3, moved to 3.3 V thick-oxide devices. Every transistor is sg13_hv, every resistor rppd and every capacitor cap_cmim.

The output error is specified before trim. The feedback divider has twelve matched rppd units and a switched tap, and a later trim of that tap is planned.

Block diagram
=============

::

               +--------+ V1  +-------------------------------+ V2   +----------------+
    VREF ----->| stage1 |---->| stage2                        |----->| output         |
    FB ------->| folded |     |  pair against replica level   |      |  pass PMOS     |--+--> VOUT
               | cascode|     |  drive A -> booster A (SA)    | VFF  |  FF NMOS       |  |
               +--------+     |  drive B -> boosters B, C (SB)|----->|  V2 pull-ups,  |  |
                   ^          +--------^-------------^--------+      |  clamp, CP     |  |
                   |                   |SA           |SB             +----------------+  |
                   +---- Cm ----+      +---- Ct --+  +---- Cb --+                         |
                                +-----------------+-------------+-------------------------+
    IBIAS --> [ bias: mirrors, cascode line, BVI ]         ldo_core = bias, stage1, stage2, Cm, Ct, Cb
    EN, RANGE --> [ control: VL..VIN logic, bias valid, PUB, SEL12, SEL10, VL, VF ]
    VOUT --> [ divider: 12 x 20 kOhm rppd, tap 5 (1.2 V) or 6 (1.0 V) ] --> FB

The core (bias, stage 1, stage 2 and the capacitors Cm, Ct and Cb) is drawn. The output block, the divider and the control block are schematics.

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 10 10 18 62

   * - pin
     - direction
     - range
     - function
   * - VIN
     - supply
     - 1.6 to 3.6 V
     - input and supply of every block
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - VREF
     - input
     - 0.5 V
     - reference, through a source impedance of 10 kOhm
   * - IBIAS
     - input
     - 2 uA into the pin
     - bias current
   * - EN
     - input
     - 0 or VIN
     - high enables the regulator
   * - RANGE
     - input
     - 0 or VIN
     - high selects 1.2 V, low selects 1.0 V
   * - VOUT
     - output
     - 1.2 or 1.0 V
     - 0 to 20 mA, 0 to 100 pF

The bias stays on while EN is low, so the supply current when disabled is the quiescent current. With EN low the pass device is held off and VOUT is pulled down onto a follower about one threshold above the floor rail VL, which keeps the pass device within 3.3 V from gate to drain. A load drawn while the regulator is disabled must not pull VOUT below VIN - 3.3 V.

Corners
=======

Every characteristic is taken at the corners below. The first four are the specification's, and fast_hot is the project's own.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 20 30

   * - corner
     - MOS
     - VIN (V)
     - temperature (C)
     - resistors, capacitors
   * - tt
     - tt
     - 3.3
     - 27
     - typical
   * - slow_hot
     - ss
     - 1.6
     - 125
     - wcs
   * - slow_cold
     - ss
     - 1.6
     - -40
     - wcs
   * - fast_cold
     - ff
     - 3.6
     - -40
     - bcs
   * - fast_hot
     - ff
     - 1.6
     - 125
     - bcs

.. include:: characteristics.rst

The 30-sample rows use the seed that ``make test`` takes. A run of 200 samples at tt and fast_hot, which reads a worst bound of -10.9 mV at fast_hot and 1.2 V, is recorded in the accuracy document (Accuracy, section Results).

Typical characteristics
=======================

Every curve below is drawn by ``make datasheet`` (``scripts/curves.py``). The load step, the loop gain and the start-up come from the waveforms that ``signoff run signoff/ldo.toml`` writes into its run folders. The other curves come from the testbenches of ``benches/datasheet.toml``, which carries the cells, the corners and the simulator settings of the sign-off configuration. Every curve is from the extracted core.

Load step
---------

.. figure:: plots/loadstep.png

   VOUT on the 0 to 20 mA load step and its release, 100 ns edges, 100 pF, 1.2 V, at tt and slow_hot. From ``signoff run signoff/ldo.toml``, bench loadstep, extracted core.

The undershoot and overshoot rows have their worst figures at slow_hot, and neither row is met (see Unmet rows).

Loop gain
---------

.. figure:: plots/loop_gain.png

   Loop gain at 0 and 20 mA into 100 pF, tt, 1.2 V, broken at the feedback tap (solid) and at the output (dashed). The margins in the legend are measured on each curve by ``scripts/loopgain.tcl``. From ``signoff run signoff/ldo.toml``, bench stability, extracted core.

The phase_margin row takes the worse of the two probes. At tt the output probe sets it, with its unity crossing near 1.6 MHz at no load and near 15 MHz at 20 mA.

Supply rejection
----------------

.. figure:: plots/psr.png

   PSR against frequency at 20 mA into 100 pF, 1.2 V, at tt and slow_hot. From ``signoff sim benches/datasheet.toml psr_sweep load_regulation --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --at vset=1.2 -j 2 --out build/datasheet/supply``, extracted core.

The sweep bench also prints the rejection at 1 kHz, which agreed with the sign-off psr row to the printed digits at every corner. At slow_hot the pass device works close to triode at 1.6 V and 20 mA, so the rejection at low frequency is about 16 dB below that at tt.

Load regulation
---------------

.. figure:: plots/load_regulation.png

   VOUT against a dc sweep of the load from 0 to 20 mA, 1.2 V, VIN at each corner's supply, at the five corners. From the same ``signoff sim`` run as the supply rejection, bench load_regulation, extracted core.

VOUT moved by at most 0.04 mV from 0 to 20 mA at any corner. The spread between the corners is the regulator's systematic offset.

Line regulation
---------------

.. figure:: plots/line_regulation.png

   VOUT against a dc sweep of VIN from 1.6 to 3.6 V, 1.2 V, at no load (dashed) and 20 mA (solid), at the five corners. From ``signoff sim benches/datasheet.toml line_regulation --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --at vset=1.2 --at iload=0,0.02 -j 2 --out build/datasheet/line``, extracted core.

VOUT fell by 2.1 to 3.2 mV over the input range, and the two loads differ by less than 0.05 mV at any point.

Start-up
--------

.. figure:: plots/startup.png

   VOUT at tt with a 1 mA resistive load and 100 pF, at both settings. Left, VIN ramps from 0 to 3.3 V in 10 us with EN tied to VIN. Right, VIN is held at 3.3 V and EN rises at 5 us. From ``signoff run signoff/ldo.toml``, bench startup, extracted core.

Before EN rises, VOUT rests near 0.1 V on the disabled pull-down. The larger start-up overshoot of the two, which the bench prints as overshoot_mv, is 102 mV at 1.2 V and 86 mV at 1.0 V, after EN in both cases. The specification sets no limit on it.

Dropout
-------

.. figure:: plots/dropout.png

   VIN - VOUT where VOUT has fallen 2% below its value at VIN = 1.6 V, against load, 1.2 V, at tt and slow_hot. VIN ramps down at 2.5 mV/us, the slope of the sign-off dropout bench. From ``signoff sim benches/datasheet.toml dropout_load --corner tt,slow_hot --at vset=1.2 --at iload=0.001,0.005,0.01,0.015,0.02 -j 2 --out build/datasheet/dropout``, with ``scripts/dropout.tcl`` after each run, extracted core.

Dropout rises linearly with load, which corresponds to about 5.9 Ohm through the pass device at tt and 7.6 Ohm at slow_hot. The 20 mA point at slow_hot is the sign-off dropout row's figure.

Model sweeps
============

The Verilog-A model is described in the behavioural model document (Behavioural model). Its parameters come from block runs at each corner, and on the undershoot step it agrees with the extracted core within 11.1 % at tt (model_agreement, limit 20 %; ``signoff sim signoff/ldo.toml model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --out build/sweeps/model -j 1``, model against the extracted core). The model carries the sweeps that are too long for transistors. Their full tables, their failures (none in the recorded runs) and their comparison with the extracted core are in the document Sweeps of the behavioural model.

.. figure:: plots/sweep_load.png

   Undershoot and settling of load steps from 0 to 1, 5, 10 and 20 mA against the edge time, 1.2 V, 100 pF, at tt (solid) and the worst of the five corners (dashed); crosses are extracted-core transistor runs at tt. From ``make sweep-load``, model.

On the model, the undershoot falls by a factor of 1.8 to 5.1 from a 10 ns to a 1 us edge and moves by at most 5.4 % between 0 and 100 pF on the 100 ns and 1 us edges. The transistors dip further than the model, by 11 % on the specification's step at tt and by 41 % on a 10 ns edge into 0 pF, so the model's undershoot is a lower bound.

.. figure:: plots/sweep_line.png

   Largest VOUT deviation on VIN steps between 1.6, 2.4, 3.0 and 3.6 V against the ramp time, 1.2 V, 100 pF, at no load and 20 mA, at tt (solid) and the worst of the five corners (dashed); crosses are extracted-core transistor runs at tt. From ``make sweep-line``, model.

On 10 us ramps across the whole input range the model's VOUT moves by 78 to 196 mV over the corners. Ramps of 1 us and 100 ns move it by several hundred millivolts, as they move the transistors (528 mV at tt on a 1 us rise from 1.6 to 3.6 V at no load, 972 mV on a 100 ns fall at 20 mA); the model reads up to 42 % low on fast falling ramps.

Layout
======

.. figure:: ldo_core_layout.png

   The drawn core (bias, stage 1, stage 2, Cm, Ct and Cb), 238,870 um2, drawn by ``make picture`` from the GDS that ``make layout`` writes.

In the sign-off run that gave the characteristics above, ``signoff run signoff/ldo_core.toml`` passed DRC, LVS and extraction on the drawn core. The extraction carries wiring capacitance and no wire resistance.

Unmet rows
==========

The rows below are not met on the extracted core. Each binding row stands in the pending list with its best figure and the attempts made, and the table above gives its figures. The attempts are kept as short records, one for each attempt (for example "Undershoot: the Miller capacitor CP"). The project's own rows overshoot, line_transient and bias_absent name three such records each as out of reach, so a release run accepts them as unmet. The undershoot and settling rows belong to the specification's locked limits, which the project's configuration cannot mark out of reach, so ``signoff run signoff/ldo.toml --release`` fails on them. The behavioural model document (Behavioural model, section Reach of the undershoot row) shows with the model that no drive gain and no size of booster A reaches 150 mV at slow_hot while booster A's gate swing is bounded by VIN = 1.6 V.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - row
     - what limits it
   * - undershoot
     - At slow_hot the no-load pass device waits for about 0.3 V of gate travel during the first tens of nanoseconds of the edge, although V2 completes its travel within the 100 ns edge at every corner.
   * - settling
     - After the rising edge VOUT overshoots by about 30 mV and returns over several microseconds.
   * - overshoot
     - The release path must tell a 100 ns release from a 10 us supply ramp by slope alone, through one RC high-pass, and its dead zone must hold against three sigma of mismatch.
   * - line_transient
     - Drive A's gate is coupled to V1, so a VIN slope draws current through stage 1 and shifts VOUT.
   * - bias_absent
     - With the pass gate at VIN, the 3.3 V oxide rating needs VOUT at least VIN - 3.3 V, so the row cannot hold above VIN = 3.4 V.
   * - model_undershoot, model_settling (stretch, model)
     - The model follows the transistors, so it misses where they miss. Stretch rows gate nothing and are not pending.
   * - psr (stretch)
     - Missed at slow_hot, 1.2 V, where the pass device works close to triode. A stretch row gates nothing and is not pending.

The planted faults are described in the faults document (Planted faults).
