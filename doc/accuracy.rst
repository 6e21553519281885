Accuracy
========

The untrimmed output error is set by the offset of stage 1 and by the mismatch of the divider's rppd units. Both are referred to VREF (0.5 V) and reach VOUT multiplied by the divider ratio, which is 2.4 at the 1.2 V setting and 2.0 at the 1.0 V setting, so the 1.2 V setting has the wider spread. The specification limits VOUT - VSET at 1 mA, before trim, to within 15 mV as the mean plus or minus three standard deviations of mismatch (rows untrimmed_error and untrimmed_error_fast_hot). The core's extraction carries wiring capacitance but no wire resistance, so the project holds the figure to 12 mV, which leaves 3 mV of margin for the offset that wire resistance can add.

Run
---

``make accuracy`` netlists the schematics, and runs the error testbench on the regulator's configuration (the extracted core with the other blocks' schematics) with 200 mismatch samples at tt (27 C, 3.3 V) and at fast_hot (ff, 125 C, 1.6 V, bcs passives), at both settings.

.. code-block:: sh

   signoff sim signoff/ldo.toml error --corner tt,fast_hot --samples 200 --seed 0 -j 3 --out build/accuracy
   tclsh scripts/accuracy.tcl build/accuracy/spec/error 200

Seed 0 is the draw that ``make test`` takes, so its 30 samples are the first 30 of these 200. ``scripts/accuracy.tcl`` reads every sample's log and prints the mean, the standard deviation (with n - 1, as signoff takes it), the bounds three deviations about the mean, the least and greatest sample and the largest drift. It fails when a sample printed no figure or a group holds fewer samples than asked for, and ``make accuracy`` also fails when signoff finds a row missed. The run takes about 12 minutes on three cores and is not part of ``make test``.

The testbench powers the regulator up with a 10 us ramp of VIN, EN and RANGE into a 1.2 kOhm or 1.0 kOhm load and 100 pF. It reports the mean error from 29 to 30 us (vout_error_mv) and its change since 24 to 25 us (drift_mv), which shows whether the sample had settled.

Results
-------

These figures come from one ``make accuracy`` on the tree of this document, with the drawn core's extraction in place of bias, stage 1 and stage 2 and the schematic netlists of the output block, the divider and the control block. Errors are in mV, and the margin is 15 mV less the larger bound.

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
     - -0.03
     - 2.95
     - -8.87
     - 8.81
     - -9.60, 6.84
     - 6.13
     - 2.00
   * - tt
     - 1.0
     - 0.02
     - 2.47
     - -7.39
     - 7.42
     - -7.80, 5.74
     - 7.58
     - 1.67
   * - fast_hot
     - 1.2
     - -0.53
     - 3.46
     - -10.91
     - 9.84
     - -11.32, 7.30
     - 4.09
     - 0.40
   * - fast_hot
     - 1.0
     - -0.46
     - 2.90
     - -9.15
     - 8.24
     - -9.28, 6.05
     - 5.85
     - 0.29

Both rows are met, and every one of the 800 samples lies within 15 mV. The worst bound is -10.91 mV at fast_hot and 1.2 V, which leaves 4.1 mV of margin, more than the 3 mV the project holds back. Every sample had settled: the largest change over the last 5 us of the window is 2.0 mV.

An earlier version of the release path in stage 2 (a dead zone of 6 against 8 uA, fed from a 0.5 uA sense diode) turned on during the supply ramp in many samples. On that tree the same command read mean + 3 sigma of +189 mV at tt and 1.2 V, with samples still moving by up to 145 mV at 30 us. The failures document describes the change that removed it.
