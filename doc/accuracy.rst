Accuracy
========

The untrimmed output error is set by the offset of stage 1 and by the mismatch of the divider's rppd units. Both are referred to VREF (0.5 V) and reach VOUT multiplied by the divider ratio, which is 2.4 at the 1.2 V setting and 2.0 at the 1.0 V setting, so the 1.2 V setting has the wider spread. The specification limits VOUT - VSET at 1 mA, before trim, to within 15 mV as the mean plus or minus three standard deviations of mismatch (rows untrimmed_error and untrimmed_error_fast_hot). The drawn core will add its own offset through wire resistance and asymmetric parasitics, so the project holds the schematic to 12 mV, which leaves 3 mV of margin for the extracted core.

Run
---

``make accuracy`` netlists the schematics and runs the error testbench with 200 mismatch samples at tt (27 C, 3.3 V) and at fast_hot (ff, 125 C, 1.6 V, bcs passives), at both settings.

.. code-block:: sh

   signoff sim signoff/ldo.toml error --corner tt,fast_hot --samples 200 --seed 0 -j 3 --out build/accuracy
   tclsh scripts/accuracy.tcl build/accuracy/spec/error 200

Seed 0 is the draw that ``make test`` takes, so its 30 samples are the first 30 of these 200. ``scripts/accuracy.tcl`` reads every sample's log and prints the mean, the standard deviation (with n - 1, as signoff takes it), the bounds three deviations about the mean, the least and greatest sample and the largest drift. It fails when a sample printed no figure or a group holds fewer samples than asked for, and ``make accuracy`` also fails when signoff finds a row missed. The run takes about 12 minutes on three cores and is not part of ``make test``.

The testbench powers the regulator up with a 10 us ramp of VIN, EN and RANGE into a 1.2 kOhm or 1.0 kOhm load and 100 pF. It reports the mean error from 29 to 30 us (vout_error_mv) and its change since 24 to 25 us (drift_mv), which shows whether the sample had settled.

Results
-------

These figures come from the schematic, by ``make accuracy`` on the tree whose stage 2 holds the proportional release path (commit bea4a8c). Errors are in mV, and the margin is 15 mV less the larger bound.

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 9 12 12 16 9 12

   * - corner
     - setting (V)
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - least, greatest sample
     - margin
     - largest drift
   * - tt
     - 1.2
     - 18.72
     - 56.71
     - -151.41
     - 188.85
     - -275.58, 89.12
     - -173.85
     - 122.6
   * - tt
     - 1.0
     - 10.41
     - 25.82
     - -67.04
     - 87.86
     - -122.57, 70.99
     - -72.86
     - 89.8
   * - fast_hot
     - 1.2
     - 8.53
     - 14.69
     - -35.53
     - 52.59
     - -7.92, 80.65
     - -37.59
     - 145.5
   * - fast_hot
     - 1.0
     - 0.63
     - 3.57
     - -10.10
     - 11.35
     - -10.96, 21.00
     - 3.65
     - 57.2

Both rows are missed. Only fast_hot at the 1.0 V setting meets the limit, and even there one sample lies outside it. The schematic therefore does not have the 3 mV of margin that the extracted core needs.

The spread is not offset. At 30 us nearly every sample is still moving (196 to 200 of each 200 changed by more than 1 mV over the last 5 us), and 138 samples at tt and 1.2 V lie outside 15 mV. During and after the supply ramp, V1 (the output of stage 1) stays near 0.1 to 0.2 V and reaches its working level of about 0.8 V only 30 to 60 us after the ramp starts. Sample 47 at tt and 1.2 V reads -275.6 mV because VOUT is still rising through 0.93 V at 30 us. It settles at +3.2 mV by 100 us. The nominal run and sample 157 instead overshoot to about 1.28 V between 25 and 30 us and are still falling during the window. Before the release path was added (commit 139d3c1), the nominal run at tt read -1.9 mV with a drift of 0.0003 mV, and in the regulation testbench at tt with wcs passives V1 already stood at 0.88 V at 10 us.

Settled offset
--------------

To separate the offset from the slow start, the same 200 samples were run once more on a copy of the error testbench whose transient lasts 150 us and whose window is 149 to 150 us (drift from 139 to 140 us). The copy is not kept in the tree. Its figures, from the schematic at the same commit, are these.

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 9 12 12 16 9 12

   * - corner
     - setting (V)
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - least, greatest sample
     - margin
     - largest drift
   * - tt
     - 1.2
     - -1.73
     - 2.92
     - -10.49
     - 7.03
     - -13.19, 5.09
     - 4.51
     - 0.00
   * - tt
     - 1.0
     - -1.42
     - 2.42
     - -8.67
     - 5.84
     - -10.56, 4.06
     - 6.33
     - 0.00
   * - fast_hot
     - 1.2
     - -0.24
     - 3.44
     - -10.54
     - 10.07
     - -14.07, 7.39
     - 4.46
     - 0.00
   * - fast_hot
     - 1.0
     - -0.19
     - 2.85
     - -8.73
     - 8.36
     - -11.31, 5.96
     - 6.27
     - 0.00

Once settled, the worst bound is -10.54 mV at fast_hot and 1.2 V, which leaves 4.46 mV against the limit and so meets the 3 mV margin. The offset itself is within its budget. It is the start-up after the supply ramp that must settle within the testbench's 30 us before the rows can be met.
