Crossings
=========

The locked corners pair slow devices with the low supply and fast devices with the high one, and they move the passives with the transistors. The crossings below take the other combinations that the specification's ranges allow (1.6 to 3.6 V, -40 to 125 C), and move the resistors and capacitors against the transistors. The regulator uses no bipolar device, so the hbt section follows the passives.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 12 18

   * - corner
     - MOS
     - temperature (C)
     - VIN (V)
     - res, cap
   * - slow_cold_high
     - ss
     - -40
     - 3.6
     - wcs
   * - fast_hot
     - ff
     - 125
     - 1.6
     - bcs
   * - typical_wcs
     - tt
     - 27
     - 3.3
     - wcs
   * - typical_bcs
     - tt
     - 27
     - 3.3
     - bcs
   * - slow_hot_bcs
     - ss
     - 125
     - 1.6
     - bcs
   * - fast_cold_wcs
     - ff
     - -40
     - 3.6
     - wcs

Run
---

The corners are defined in ``benches/crossings.toml``, which includes the locked limits and holds the same cells and simulator settings as the regulator's configuration. ``make crossings`` netlists the schematics and runs the shortest testbench of each block once at every crossing.

.. code-block:: sh

   signoff sim benches/crossings.toml regulation quiescent --corner slow_cold_high,fast_hot,typical_wcs,typical_bcs,slow_hot_bcs,fast_cold_wcs -j 3 --out build/crossings/regulator
   tclsh benches/blocks/control.tcl benches/crossings.toml
   tclsh benches/blocks/booster.tcl benches/crossings.toml

Bias, stage 1, the output block and the divider have no testbench of their own, so the regulation and quiescent testbenches stand in for them at both settings. The control block and booster A run their block testbenches, which read the corner tables of the same file (``scripts/corners.tcl``) and write under ``build/crossings``. The whole run takes about 80 s on three cores and is not part of ``make test``. It exits 1, because regulation and the control block miss limits at some crossings.

Every figure below comes from the schematic, by ``make crossings`` on the tree whose stage 2 holds the proportional release path (commit bea4a8c).

Regulation
----------

The regulation testbench ramps VIN in 10 us and takes VOUT - VSET from 28 to 30 us at no load, from 38 to 40 us at 1 mA and from 48 to 50 us at 20 mA. The limit is 15 mV on the largest magnitude. Errors are signed, in mV.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 14

   * - corner
     - setting (V)
     - 0 mA
     - 1 mA
     - 20 mA
     - verdict
   * - slow_cold_high
     - 1.2
     - 63.27
     - 4.08
     - -1.74
     - missed
   * - slow_cold_high
     - 1.0
     - 46.01
     - -1.37
     - -1.46
     - missed
   * - fast_hot
     - 1.2
     - 4.37
     - -0.26
     - 0.24
     - met
   * - fast_hot
     - 1.0
     - -0.11
     - -0.26
     - 0.04
     - met
   * - typical_wcs
     - 1.2
     - 76.39
     - 0.19
     - -1.67
     - missed
   * - typical_wcs
     - 1.0
     - 21.72
     - -1.61
     - -1.44
     - missed
   * - typical_bcs
     - 1.2
     - 12.85
     - -1.71
     - -1.65
     - met
   * - typical_bcs
     - 1.0
     - -0.97
     - -1.42
     - -1.39
     - met
   * - slow_hot_bcs
     - 1.2
     - 8.72
     - 0.46
     - 0.95
     - met
   * - slow_hot_bcs
     - 1.0
     - 0.83
     - 0.34
     - 0.62
     - met
   * - fast_cold_wcs
     - 1.2
     - 40.11
     - 28.18
     - -2.19
     - missed
   * - fast_cold_wcs
     - 1.0
     - 47.09
     - -0.46
     - -0.96
     - missed

Quiescent current
-----------------

The quiescent testbench holds VIN and EN at their final levels from the start and takes the VIN current from 10 to 20 us at no load, plus the 2 uA of the bench's bias. The specification limits it to 100 uA at the typical corner only, and the crossings are compared with the same figure. The VOUT error at the operating point shows that each run regulated.

.. list-table::
   :header-rows: 1
   :widths: 20 12 16 18

   * - corner
     - setting (V)
     - current (uA)
     - VOUT - VSET (mV)
   * - slow_cold_high
     - 1.2
     - 88.18
     - -1.86
   * - slow_cold_high
     - 1.0
     - 85.97
     - -1.54
   * - fast_hot
     - 1.2
     - 77.93
     - -0.43
   * - fast_hot
     - 1.0
     - 76.21
     - -0.35
   * - typical_wcs
     - 1.2
     - 87.67
     - -2.04
   * - typical_wcs
     - 1.0
     - 85.65
     - -1.68
   * - typical_bcs
     - 1.2
     - 86.53
     - -1.72
   * - typical_bcs
     - 1.0
     - 84.40
     - -1.43
   * - slow_hot_bcs
     - 1.2
     - 75.39
     - 0.26
   * - slow_hot_bcs
     - 1.0
     - 73.67
     - 0.22
   * - fast_cold_wcs
     - 1.2
     - 92.58
     - -2.32
   * - fast_cold_wcs
     - 1.0
     - 90.24
     - -1.04

Every crossing stays below 100 uA. The highest current is 92.6 uA at fast_cold_wcs.

Control block
-------------

The control block's testbench and its limits are described under Verification in Control block. The limits that bind here are 3.0 V on VIN - VL and on gate stress, 0.8 V on the ramp release, 0.05 to 0.6 uA for the bias-valid threshold on the rising sweep and at least 0.01 uA on the falling one, and 1 us and 2 us on the pin and bias responses. The 4 uA limit on static current applies at tt_27c_3v3 only, so it binds no crossing.

.. list-table::
   :header-rows: 1
   :widths: 17 12 10 13 9 12 12 10 9

   * - corner
     - VL (V)
     - VIN - VL max (V)
     - static current (uA)
     - stress (V)
     - bias on, off (uA)
     - response pin, bias (us)
     - ramp release (V)
     - verdict
   * - slow_cold_high
     - 0.86 to 1.01
     - 2.79
     - 3.39 to 4.00
     - 2.80
     - 0.56, 0.50
     - 0.12, 0.16
     - 0.808
     - fail
   * - fast_hot
     - 0.13 to 0.19
     - 1.49
     - 0.38 to 0.51
     - 2.06
     - 0.07, 0.02
     - 0.20, 0.68
     - 0.401
     - pass
   * - typical_wcs
     - 0.76 to 0.88
     - 2.59
     - 2.90 to 3.38
     - 2.61
     - 0.33, 0.28
     - 0.14, 0.22
     - 0.664
     - pass
   * - typical_bcs
     - 0.71 to 0.84
     - 2.62
     - 3.05 to 3.53
     - 2.64
     - 0.33, 0.29
     - 0.14, 0.20
     - 0.670
     - pass
   * - slow_hot_bcs
     - 0.08 to 0.14
     - 1.53
     - 0.22 to 0.33
     - 2.47
     - 0.09, 0.04
     - 0.28, 0.76
     - 0.530
     - pass
   * - fast_cold_wcs
     - 0.90 to 1.01
     - 2.72
     - 4.84 to 5.69
     - 2.74
     - 0.49, 0.44
     - 0.12, 0.14
     - 0.688
     - pass

No level check failed at any crossing. The largest level error is 3.3% of VIN - VL at fast_hot against a limit of 10%, and the device with the largest gate stress is MSENSE everywhere.

Booster A
---------

The booster testbench applies the rising edge of the 0 to 20 mA load step at the 1.2 V setting and integrates booster A's drain current above its standing current from 1.0 to 1.2 us. No specification row binds this charge. The testbench only requires a standing current. For reference, ``make booster`` on the same tree gives 6.15 pC at tt and 8.41 pC at slow_hot.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 12

   * - corner
     - standing current (uA)
     - charge (pC)
     - verdict
   * - slow_cold_high
     - 15.79
     - 5.88
     - pass
   * - fast_hot
     - 15.03
     - 7.14
     - pass
   * - typical_wcs
     - 16.15
     - 6.73
     - pass
   * - typical_bcs
     - 15.53
     - 5.58
     - pass
   * - slow_hot_bcs
     - 15.34
     - 7.12
     - pass
   * - fast_cold_wcs
     - 15.39
     - 5.76
     - pass

The charge is lowest with bcs capacitors at tt (5.58 pC), which lies inside the 4.5 to 6 pC that the design review (finding R2) estimates V2 must lose on the step.

What misses
-----------

Regulation misses at four of the six crossings: slow_cold_high and typical_wcs at both settings, fast_cold_wcs at both settings, each at no load, and fast_cold_wcs at 1.2 V also at 1 mA. The worst is 76.4 mV at typical_wcs and 1.2 V. In every missed case VOUT is high because it has not recovered from the power-up by the time it is measured. It is not a steady error, since the same runs regulate within 2.2 mV at 20 mA and the quiescent runs, which start at their final supply, regulate within 2.4 mV at every crossing.

The node that shows it is V1, the output of stage 1 (xdut.xcore.v1). After the 10 us ramp it stays between 0.08 and 0.23 V until 20 to 25 us, and reaches its working level near 0.8 V only at 35 to 45 us. Meanwhile VOUT overshoots to 1.28 V at typical_wcs (29 us) and 1.26 V at slow_cold_high (25 to 29 us), and at fast_cold_wcs it still stands at 1.228 V at 39 us, inside the 1 mA window. During the ramp at typical_wcs and 1.2 V the release path's mirror node D4 (xdut.xcore.xstage2.d4) sits at 2.58 to 2.65 V, against 3.13 V at rest, so the release path conducts while VOUT is rising. On the tree before the release path was added (commit 139d3c1), the same twelve regulation runs all stay within 2.32 mV, and V1 stands at 0.88 V at 10 us at typical_wcs.

The control block misses one limit. At slow_cold_high its ramp copy releases PUB at VIN = 0.808 V, just past the 0.8 V limit. The node is PUB of the ramp copy (xramp.pub), which stands more than 10% of VIN - VL above VL until that point, so the V2 pull-up of the output block is held on only from that supply. The regulator-level row that this limit protects (VOUT with IBIAS absent) was not run at the crossings.

Booster A works at every crossing, and every crossing stays within the quiescent limit.
