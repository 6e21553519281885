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

Bias, stage 1, the output block and the divider have no testbench of their own, so the regulation and quiescent testbenches stand in for them at both settings. The control block and booster A run their block testbenches, which read the corner tables of the same file (``scripts/corners.tcl``) and write under ``build/crossings``. The whole run takes about 80 s on three cores and is not part of ``make test``. It exits 1, because the control block misses one limit at one crossing.

Every figure below comes from the schematic netlists (the crossings configuration keeps bias, stage 1 and stage 2 as schematics), by one ``make crossings`` on the tree of this document.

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
     - -1.86
     - -1.35
     - -1.50
     - met
   * - slow_cold_high
     - 1.0
     - -1.54
     - -1.10
     - -1.28
     - met
   * - fast_hot
     - 1.2
     - -0.35
     - -0.33
     - -0.21
     - met
   * - fast_hot
     - 1.0
     - -0.29
     - -0.30
     - -0.25
     - met
   * - typical_wcs
     - 1.2
     - -0.79
     - -1.70
     - -1.94
     - met
   * - typical_wcs
     - 1.0
     - -0.58
     - -1.44
     - -1.65
     - met
   * - typical_bcs
     - 1.2
     - 0.19
     - -1.71
     - -1.73
     - met
   * - typical_bcs
     - 1.0
     - 0.15
     - -1.42
     - -1.43
     - met
   * - slow_hot_bcs
     - 1.2
     - 0.58
     - 0.36
     - 0.53
     - met
   * - slow_hot_bcs
     - 1.0
     - 0.45
     - 0.26
     - 0.34
     - met
   * - fast_cold_wcs
     - 1.2
     - -2.25
     - -1.04
     - -2.30
     - met
   * - fast_cold_wcs
     - 1.0
     - -0.98
     - -0.04
     - -1.03
     - met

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
     - 92.98
     - -1.84
   * - slow_cold_high
     - 1.0
     - 90.76
     - -1.53
   * - fast_hot
     - 1.2
     - 83.02
     - -0.36
   * - fast_hot
     - 1.0
     - 81.29
     - -0.30
   * - typical_wcs
     - 1.2
     - 92.47
     - -2.02
   * - typical_wcs
     - 1.0
     - 90.44
     - -1.66
   * - typical_bcs
     - 1.2
     - 91.36
     - -1.71
   * - typical_bcs
     - 1.0
     - 89.22
     - -1.42
   * - slow_hot_bcs
     - 1.2
     - 80.18
     - 0.30
   * - slow_hot_bcs
     - 1.0
     - 78.45
     - 0.25
   * - fast_cold_wcs
     - 1.2
     - 97.60
     - -2.30
   * - fast_cold_wcs
     - 1.0
     - 95.24
     - -1.03

Every crossing stays below 100 uA. The highest current is 97.6 uA at fast_cold_wcs.

Control block
-------------

The control block's testbench and its limits are described under Verification in Control block. The limits that bind here are 3.0 V on VIN - VL and on gate stress, 0.8 V on the ramp release, 0.05 to 0.6 uA for the bias-valid threshold on the rising sweep and at least 0.01 uA on the falling one, 1 us and 2 us on the pin and bias responses, and one or two rises of PUB on the sweep (two at typical_bcs and fast_cold_wcs, where PUB bounces once as PDN first falls). The 4 uA limit on static current applies at tt_27c_3v3 only, so it binds no crossing.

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
     - 0.53, 0.48
     - 0.12, 0.26
     - 0.743
     - pass
   * - fast_hot
     - 0.13 to 0.21
     - 1.49
     - 0.38 to 0.51
     - 1.63
     - 0.06, 0.02
     - 0.20, 0.80
     - 0.372
     - pass
   * - typical_wcs
     - 0.76 to 0.88
     - 2.59
     - 2.90 to 3.38
     - 2.61
     - 0.30, 0.26
     - 0.14, 0.36
     - 0.615
     - pass
   * - typical_bcs
     - 0.71 to 0.84
     - 2.62
     - 3.05 to 3.53
     - 2.64
     - 0.30, 0.31
     - 0.12, 0.32
     - 0.615
     - pass
   * - slow_hot_bcs
     - 0.08 to 0.16
     - 1.53
     - 0.22 to 0.33
     - 1.70
     - 0.08, 0.04
     - 0.28, 0.76
     - 0.499
     - pass
   * - fast_cold_wcs
     - 0.90 to 1.01
     - 2.72
     - 4.84 to 5.69
     - 2.74
     - 0.44, 0.46
     - 0.12, 0.26
     - 0.621
     - pass

No level check failed at any crossing. The largest level error is 3.3% of VIN - VL at fast_hot against a limit of 10%, and the device with the largest gate stress is MSENSE everywhere.

Booster A
---------

The booster testbench applies the rising edge of the 0 to 20 mA load step at the 1.2 V setting and integrates booster A's drain current above its standing current from 1.0 to 1.2 us. No specification row binds this charge. The testbench only requires a standing current. For reference, ``make booster`` on the same tree gives 6.02 pC at tt and 8.06 pC at slow_hot.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 12

   * - corner
     - standing current (uA)
     - charge (pC)
     - verdict
   * - slow_cold_high
     - 16.91
     - 5.75
     - pass
   * - fast_hot
     - 16.46
     - 6.96
     - pass
   * - typical_wcs
     - 17.29
     - 6.61
     - pass
   * - typical_bcs
     - 16.68
     - 5.44
     - pass
   * - slow_hot_bcs
     - 16.56
     - 6.87
     - pass
   * - fast_cold_wcs
     - 16.64
     - 5.61
     - pass

The charge is lowest with bcs capacitors at tt (5.44 pC), which lies inside the 4.5 to 6 pC that the design review (finding R2) estimates V2 must lose on the step.

What misses
-----------

Regulation holds within 2.3 mV at every crossing and setting, and the quiescent current within 100 uA. An earlier version of the release path, whose sense diode carried 0.5 uA against a dead zone of 6 uA to 8 uA, turned on during the 10 us supply ramp, wound V1 down and left VOUT up to 76 mV high at no load when it was measured (typical_wcs, 1.2 V). Its sense current is now 3 uA, so a ramp lifts G4 by a few millivolts only (see the failures document).

The control block missed one limit in the first run. At slow_cold_high its ramp copy released PUB at VIN = 0.808 V, just past the 0.8 V limit: PDN is a capacitive divider of CPUB against the gate loads on it, and CPUB (38 fF) was too small to hold PDN at VIN while no device conducted. CPUB is now about 200 fF, and the release is at 0.743 V there in the present run. The control table above comes from ``tclsh benches/blocks/control.tcl benches/crossings.toml`` (the control part of ``make crossings``), rerun on the schematic of the present design, with drive A's supply switch on PDN, the bias block's output leg driving BVI and the fourth clamp diode; the other tables are from the earlier whole run.

Booster A works at every crossing.
