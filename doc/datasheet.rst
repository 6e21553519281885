===========
Elevon-rail
===========

Output-capacitorless low-dropout regulator on IHP SG13G2.

Description
===========

Elevon-rail supplies a digital domain at 1.2 V or 1.0 V from an input of 1.6 to 3.6 V. It delivers 0 to 20 mA into 0 to 100 pF from -40 to 125 C and needs no external capacitor. The RANGE pin selects the output setting and the EN pin turns the regulator on.

The error amplifier has three stages with transconductance-with-capacitances feedback compensation (TCFC) and drives a push-pull output, a 3.5 mm pass PMOS with a feed-forward NMOS. Slew-rate enhancement holds the output through a fast load step. The compensation capacitors Cm and Ct couple an output spike onto current boosters whose gates are driven the opposite way, so the boosters discharge or charge the pass gate during the step and return to their bias once VOUT has settled. The architecture follows "An Output-Capacitorless Low-Dropout Regulator with Slew-Rate Enhancement" (Ni et al., Micromachines 13, 2022), sections 2 and 3, moved to 3.3 V thick-oxide devices. Every transistor is sg13_hv, every resistor rppd and every capacitor cap_cmim.

The output error is specified before trim. The feedback divider has twelve matched rppd units and a switched tap. A one-time trim of that tap is being added: its register and serial port on the kit's 1.2 V standard cells are built (Trim logic), while its fine ladders and level shifters are not, so the regulator runs at its nominal tap. The IP holds no fuse or OTP cell, since the open kit has none, and the host writes the trim code at every power-up from the chip's own non-volatile store.

Block diagram
=============

::

               +--------+ V1  +-------------------------------+ V2   +----------------+
    VREF ----->| stage1 |---->| stage2                        |----->| output         |
    FB ------->| folded |     |  pair against replica level   |      |  pass PMOS     |--+--> VOUT
               | cascode|     |  drive A -> booster A (SA)    | VFF  |  FF NMOS       |  |
               +--------+     |  drive B -> boosters B, C (SB)|----->|  V2 pull-up,   |  |
                   ^   ^      +--------^-------------^--------+      |  clamp, CP     |  |
                   |   |               |SA           |SB             +----------------+  |
                   |   +-- hold (V1, in dropout)                                         |
                   |       pulldown (V2, on a VOUT drop)  release (V2, VFF, on a rise)    |
                   |       standing (VOUT, rises with temperature)                        |
                   +---- Cm ----+      +---- Ct --+  +---- Cb --+                         |
                                +-----------------+-------------+-------------------------+
    IBIAS --> [ bias: mirrors, cascode line, BVI ]
    ldo_core = bias, stage1, stage2, hold, pulldown, release, standing, Cm, Ct, Cb
    EN, RANGE --> [ control: VL..VIN logic, bias valid, PUB, SEL12, SEL10, VL, VF ]
    VOUT --> [ divider: 12 x 20 kOhm rppd, tap 5 (1.2 V) or 6 (1.0 V) ] --> FB

The core (bias, stage 1, stage 2, the dropout hold, the V2 pull-down, the release pull-up, the standing current and the capacitors Cm, Ct and Cb) is drawn. The output block, the divider and the control block are schematics.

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

While EN is low the bias stays on, and boosters A, B and C are held off: GB is lifted to VIN, and a switch opens drive A's supply, so that drive A stops feeding booster A, GA is held at ground, and stage 2 can no longer pull V2 down. A 1 mm pull-up holds the pass gate at VIN until VIN passes a threshold, near 2 V of VIN at 27 C and below 1.6 V at 125 C; above it the pass gate is held by weak pull-ups and clamped about 3.1 V above VOUT. With drive A held off, those weak pull-ups turn the pass device off at 1.6 V even where the 1 mm pull-up stays off, so EN low turns the pass device off over VIN of 1.6 to 3.6 V, whether it falls after the regulator has run or is low from power-up. A pull-down holds VOUT near ground, so a load of 0 to 20 mA drawn while the regulator is disabled puts no more than 3.3 V on any gate oxide. The supply current while disabled is given under Electrical characteristics.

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

The characteristics below come from the sign-off run (``signoff run signoff/ldo.toml``) of the clean-clone CI run of the commit that capped the disabling bench's step at 20 ns, on the extracted core, except the trim logic's rows, which come from its RTL in Icarus and from its routed netlist. The regulator's design is that of the fourth BVI clamp diode. Against the run of the commit that named KLU in eight decks, only the disabling rows moved, by at most 0.002 mV, and against the run of that design on Sparse alone, its figures moved only where the design failures record (Design failures, "Sign-off run over CI's time").

.. include:: characteristics.rst

The 30-sample rows use the seed that ``make test`` takes. A run of 200 samples at tt and fast_hot, which reads a worst bound of -10.9 mV at fast_hot and 1.2 V, is recorded in the accuracy document (Accuracy, section Results).

Typical characteristics
=======================

Every curve below is drawn by ``make datasheet`` (``scripts/curves.py``). The load step, the loop gain and the start-up come from the waveforms that ``signoff run signoff/ldo.toml`` writes into its run folders. The other curves come from the testbenches of ``benches/datasheet.toml``, which carries the cells, the corners and the simulator settings of the sign-off configuration. Every curve is from the extracted core.

Load step
---------

.. figure:: plots/loadstep.png

   VOUT on the 0 to 20 mA load step and its release, 100 ns edges, 100 pF, 1.2 V, at tt and slow_hot. From ``signoff run signoff/ldo.toml``, bench loadstep, extracted core.

The undershoot row has its worst figures at the hot corners and the overshoot row at fast_hot; neither is met (see Unmet rows). Inside the rising step VOUT rings up to 162 mV above its level before the step (tt, 1.0 V; 144 to 152 mV at slow_hot, extracted core, same run), as the pull-down on V2 overshoots.

Loop gain
---------

.. figure:: plots/loop_gain.png

   Loop gain at 0 and 20 mA into 100 pF, tt, 1.2 V, broken at the feedback tap (solid) and at the output (dashed). The margins in the legend are measured on each curve by ``scripts/loopgain.tcl``. From ``signoff run signoff/ldo.toml``, bench stability, extracted core.

The phase_margin row takes the worse of the two probes. At tt the output probe sets it, with its unity crossing near 1.9 MHz at no load and near 17 MHz at 20 mA.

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

Before EN rises, VOUT rests near ground on the disabled pull-down. The larger start-up overshoot of the two, which the bench prints as overshoot_mv, is 175 mV at tt and 1.2 V (57 to 133 mV elsewhere, extracted core, ``signoff run signoff/ldo.toml``). At slow_cold the overshoot takes up to about 30 us to settle, because stage 1 winds down during the ramp and the release pull-up is held off while it does. The specification sets no limit on it.

Dropout
-------

.. figure:: plots/dropout.png

   VIN - VOUT where VOUT has fallen 2% below its value at VIN = 1.6 V, against load, 1.2 V, at tt and slow_hot. VIN ramps down at 2.5 mV/us, the slope of the sign-off dropout bench. From ``signoff sim benches/datasheet.toml dropout_load --corner tt,slow_hot --at vset=1.2 --at iload=0.001,0.005,0.01,0.015,0.02 -j 2 --out build/datasheet/dropout``, with ``scripts/dropout.tcl`` after each run, extracted core.

At 1 and 5 mA dropout reads 48 mV at tt and 68 mV at slow_hot; from 10 to 20 mA it rises about linearly with load, by about 6.2 Ohm through the pass device at tt and 8.1 Ohm at slow_hot. The 20 mA point at slow_hot is the sign-off dropout row's figure.

Model sweeps
============

The Verilog-A model is described in the behavioural model document (Behavioural model). Its parameters come from block runs at each corner, and on the undershoot step it differs from the extracted core by 27.9 % at tt, which does not meet the model_agreement row (limit 20 %; the sign-off run of the characteristics above, model against the extracted core). The model carries the sweeps that are too long for transistors. Their full tables, their failures (none in the recorded runs) and their comparison with the extracted core are in the document Sweeps of the behavioural model.

.. figure:: plots/sweep_load.png

   Undershoot and settling of load steps from 0 to 1, 5, 10 and 20 mA against the edge time, 1.2 V, 100 pF, at tt (solid) and the worst of the five corners (dashed); crosses are extracted-core transistor runs at tt. From ``make sweep-load``, model.

On the model, the undershoot falls by a factor of 1.8 to 5.1 from a 10 ns to a 1 us edge and moves by at most 5.4 % between 0 and 100 pF on the 100 ns and 1 us edges. The transistors dip further than the model, by 11 % on the specification's step at tt and by 41 % on a 10 ns edge into 0 pF, so the model's undershoot is a lower bound.

.. figure:: plots/sweep_line.png

   Largest VOUT deviation on VIN steps between 1.6, 2.4, 3.0 and 3.6 V against the ramp time, 1.2 V, 100 pF, at no load and 20 mA, at tt (solid) and the worst of the five corners (dashed); crosses are extracted-core transistor runs at tt. From ``make sweep-line``, model.

On 10 us ramps across the whole input range the model's VOUT moves by 78 to 196 mV over the corners. Ramps of 1 us and 100 ns move it by several hundred millivolts, as they move the transistors (528 mV at tt on a 1 us rise from 1.6 to 3.6 V at no load, 972 mV on a 100 ns fall at 20 mA); the model reads up to 42 % low on fast falling ramps.

Layout
======

.. figure:: ldo_core_layout.png

   The drawn core (bias, stage 1, stage 2, hold, pull-down, release, standing current, Cm, Ct and Cb), 78,876 um2, drawn by ``make picture`` from the GDS that ``make layout`` writes.

In the sign-off run that gave the characteristics above, ``signoff run signoff/ldo_core.toml`` passed DRC, LVS and extraction on the drawn core. The extraction carries wiring capacitance and no wire resistance.

Unmet rows
==========

The rows below are not met on the extracted core. Each stands in the pending list with its best figure. The overshoot row names three attempt records as out of reach (for example "Overshoot: level detector with a dead zone"), so a release run accepts it as unmet. The undershoot row belongs to the specification's locked limits, which the project's configuration cannot mark out of reach, so ``signoff run signoff/ldo.toml --release`` fails on it.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - row
     - what limits it
   * - undershoot
     - 140 mV at slow_hot and 107 mV at tt on the schematic, 154 to 157 mV at the hot corners on the extracted core; not met at ff, 3.6 V, 125 C either, where it is larger. The wiring on the pull-down's small nodes and on drive A's gate slows the first 10 ns of the path.
   * - overshoot
     - The release pull-up's threshold must hold over 5 sigma of mismatch at -40 C and must not fire on the ringing inside the rising step, so at the hot corners it acts too late.
   * - dropout_recovery
     - Below VIN of about 1.3 to 1.45 V stage 1 has no headroom, and VOUT follows VIN past the 1.0 V setting while VIN returns from 1.2 V.
   * - disabled_current
     - At 3.6 V and -40 C the pass gate, clamped about 3.1 V above a grounded VOUT, leaves the pass device 55 uA of leakage.
   * - no_load_release
     - After a 20 to 0 mA release into no load, with 0 or 10 pF at slow_hot and with 10 pF at tt and 1.0 V, the release pull-up and the V2 pull-down fire each other and VOUT cycles without end.
   * - psr, sre_benefit (stretch)
     - Missed at slow_hot (PSR) and at tt (the boosters' share of the undershoot). Stretch rows gate nothing and are not pending.

Quiescent current
=================

The quiescent_every_corner row gives the supply current at no load at every corner, 2 uA bench bias included (extracted core, ``signoff run signoff/ldo.toml``). The standing current on VOUT rises with temperature by design, so the hot corners draw the most.

.. list-table::
   :header-rows: 1

   * - corner
     - 1.2 V (uA)
     - 1.0 V (uA)
   * - tt
     - 90.4
     - 88.3
   * - slow_hot
     - 101.7
     - 99.9
   * - slow_cold
     - 66.6
     - 65.1
   * - fast_cold
     - 88.4
     - 86.2
   * - fast_hot
     - 124.3
     - 122.7

With EN low and the bias present the supply draws 62.5 uA at tt, 43.5 uA at slow_hot, 49.2 uA at slow_cold, 123.6 uA at fast_cold and 44.8 uA at fast_hot (disabled_current, no load).

The planted faults are described in the faults document (Planted faults).
