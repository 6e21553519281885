Sweeps of the behavioural model
===============================

The behavioural model (``ldo_model``, described in the behavioural model chapter) carries the load-step and line-step sweeps that are too long for CI. Each corner runs with the parameters that the model bench derived from block runs at that corner. A few points at tt are also run on transistors, with the extracted core, to show how far the model's figures can be trusted. Every figure in this chapter comes from the model unless its table marks it as an extracted-core transistor run.

Running the sweeps
------------------

``make sweep-load`` and ``make sweep-line`` first run the model bench at tt, slow_hot, slow_cold, fast_cold and fast_hot (``signoff sim signoff/ldo.toml model --corner ... --out build/sweeps/model -j 1``), unless the stamp ``build/sweeps/model.done`` is newer than the model, the bench, the schematics and the layout. ``benches/sweeps.tcl`` then writes one deck per point from the templates in ``benches/sweeps``, runs at most three ngspice processes at a time, measures each record and writes one row per run to ``build/sweeps/load.csv`` or ``build/sweeps/line.csv``. ``scripts/sweep_tables.tcl`` writes the tables below from that file, and ``scripts/sweep_plots.py`` the plots. Neither target is part of ``make test`` or CI.

.. list-table::
   :header-rows: 1

   * - command
     - runs
     - time on this machine
   * - model bench, five corners, one at a time
     - 5 bench runs
     - 3.0 min
   * - ``make sweep-load``, after the model bench
     - 360 model, 4 transistor
     - 8.2 min
   * - ``make sweep-line``, after the model bench
     - 90 model, 3 transistor
     - 3.5 min

The times are those of the run that made the tables below, taken from the make log's start and the files' times. Between writing its deck and writing its record, a transistor run took 2.8 to 4.6 minutes for a load step and 2.5 minutes for a line step, and the model runs share the rest, about two seconds each.

Each deck includes the corner's ``header.spice`` from the model bench's run (kit libraries, temperature, options and supply). A model deck adds ``spice/ldo_model.spice`` and the corner's ``parameters.spice``. A transistor deck adds the corner's ``cells.spice`` and instantiates ldo_core, output, divider and control as the model bench's transistor deck does, so ldo_core is the extraction of the drawn core and the other blocks are schematic netlists. The control block of each deck loads the kit's compiled devices and ``build/model/ldo.osdi`` with ``pre_osdi`` and adds the ``init`` lines of the ``[spice]`` table in ``signoff/ldo.toml``, which is what signoff's own start-up file gives its runs.

Testbenches
-----------

The load-step testbench feeds the pins as the loadstep testbench does. VIN is the corner's supply, VREF is 0.5 V behind 10 kOhm, IBIAS takes 2 uA, and EN and RANGE are driven through 1 kOhm. The load current rises at 1 us and falls back to zero at 22 us, both edges with the same duration, and the run ends at 43 us.

.. list-table:: Load-step sweep
   :header-rows: 1

   * - quantity
     - values
   * - load step
     - 0 to 1, 5, 10 and 20 mA
   * - edge
     - 10 ns, 100 ns and 1 us
   * - load capacitance
     - 0, 50 and 100 pF
   * - setting
     - 1.2 V (RANGE at VIN) and 1.0 V (RANGE at ground)
   * - corners
     - tt, slow_hot, slow_cold, fast_cold and fast_hot
   * - transistor points at tt
     - 20 mA, 10 ns, 0 pF, 1.2 V; 10 mA, 100 ns, 100 pF, 1.2 V; 20 mA, 100 ns, 100 pF, 1.2 V; 5 mA, 1 us, 50 pF, 1.0 V

The line-step testbench ties EN and RANGE to VIN through their 1 kOhm pin resistors, as the linestep testbench does, so the setting is 1.2 V and no pin rises above the supply. VIN holds its low level until 5 us, ramps to its high level, holds it until 55 us and ramps back, and the run ends at 105 us. The corner's own supply is not used. The load capacitance is 100 pF.

.. list-table:: Line-step sweep
   :header-rows: 1

   * - quantity
     - values
   * - VIN levels
     - 1.6 and 3.6 V, 1.6 and 2.4 V, 3.0 and 3.6 V
   * - ramp
     - 10 us, 1 us and 100 ns
   * - load current
     - 0 and 20 mA
   * - corners
     - tt, slow_hot, slow_cold, fast_cold and fast_hot
   * - transistor points at tt
     - 1.6 and 3.6 V, 1 us, 0 mA; 1.6 and 3.6 V, 100 ns, 20 mA; 3.0 and 3.6 V, 10 us, 0 mA

Measurements
------------

The figures are taken by ``scripts/steps.tcl`` from each run's record of VOUT and VIN.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - undershoot
     - mean of VOUT over the 0.5 us before the step, less its lowest value between the step and the release
   * - overshoot
     - highest VOUT after the release, less its mean over the last microsecond of the run
   * - settling
     - time from the start of an edge until VOUT stays within 12 mV of its final value, which is its mean over the last microsecond before the next edge or the end of the run
   * - line deviation
     - largest distance of VOUT, with its sign, from its mean over the microsecond before a ramp, up to the next ramp or the end of the run

As in the settling measurement of the loadstep testbench, a final value needs at least 20 us of record after the edge, and VOUT must move less than 1 mV over the microsecond it is read from. The level before a line ramp must be as still. Otherwise the figure is not taken and the run is marked failed.

A run is also marked failed when ngspice reports an error or a time step too small, when it exits with an error, or when VOUT lies more than 0.5 V below ground or above VIN. The last catches a solution that diverged and that ngspice still carried to the end. The figures that the record allows before such a point are still taken, and they stand in the tables. Every failed run is listed in the failure table of its sweep, and with its full reason in the CSV file.

Load steps
----------

The tables and plots below are from one run of ``make sweep-load`` on this tree (model, with four transistor points on the extracted core). Every one of its 364 runs finished and was measured.

On the specification's own step the model meets the 150 mV undershoot limit at tt and fast_cold in both settings and at slow_cold with the 1.0 V setting. It misses at slow_hot and fast_hot by more than 85 mV, and just misses at slow_cold with the 1.2 V setting (153.1 mV). Settling after the step takes longer than 3 us at every corner, while the release of this step settles within 1.2 us at tt and within 3.8 us at every corner.

The undershoot falls by a factor of 1.8 to 5.1 from the 10 ns edge to the 1 us edge and grows less than linearly with the step (42, 80, 108 and 149 mV at tt for 1, 5, 10 and 20 mA in 100 ns into 100 pF). The load capacitance moves it by at most 5.4 % on the 100 ns and 1 us edges. On the 10 ns edge the model's undershoot is larger with 100 pF than with none (201 mV against 187 mV at tt and 20 mA), which the transistors were not run to confirm. Without load capacitance the release overshoots by 408 to 497 mV over the corners, against at most 220 mV with 50 or 100 pF.

Against the extracted-core transistors at tt, the model's undershoot is 11 % low on the specification's step, 16 % low at 10 mA and 21 % low on the 1 us edge at 5 mA. On the 10 ns edge into 0 pF the transistors dip by 315 mV and the model by 187 mV, 41 % low. The model's overshoot is 13 to 41 % below the transistors' at every point. Its settling lies within 8 % of the transistors' at 20 and 10 mA, and is 40 % shorter on the 1 us edge at 5 mA. The sweep's undershoot and overshoot should therefore be read as lower bounds, and the model's figures for fast edges with no load capacitance are not a substitute for a transistor run.

.. include:: sweep_load.rst

.. image:: plots/sweep_load.png
   :alt: model undershoot and settling against edge time at tt and the worst corner, 1.2 V, 100 pF

Line steps
----------

The tables and plots below are from one run of ``make sweep-line`` on this tree (model, with three transistor points on the extracted core). Every one of its 93 runs finished and was measured.

With 10 us ramps across the whole input range the model's VOUT moves by 78 to 196 mV. It dips when VIN rises and rises when VIN falls at every corner, and slow_hot is the worst. On the same ramps at slow_hot the transistors give 144 mV in the line_transient project row of ``signoff run signoff/ldo.toml`` (extracted core), so the model reads higher there.

Faster ramps move VOUT much further. At 1 us and 100 ns the largest excursion is a dip on both edges, up to 557 mV at no load and 863 mV at 20 mA. The transistors show large dips too at tt, 528 mV on a 1 us rise from 1.6 to 3.6 V at no load and 972 mV on a 100 ns fall at 20 mA, so the large figures belong to the regulator and not only to the model. On the 1 us rise at no load the model reads 4 % high, and on the fall 34 % low. At 100 ns and 20 mA it reads 21 % high on the rise and 42 % low on the fall. On the slow 3.0 to 3.6 V step the two agree within 1 mV on the rise, and the model reads 18 mV high on the fall. The model's figures for fast falling ramps are therefore well below the transistors' and should not be used as bounds.

.. include:: sweep_line.rst

.. image:: plots/sweep_line.png
   :alt: largest model VOUT deviation against VIN ramp time at tt and the worst corner, 0 and 20 mA

Limits of the model
-------------------

An earlier run of both sweeps found three behaviours that the transistors do not share: with no load capacitance the model diverged on the release in 110 of 120 runs, at slow_hot a 1 us release of 20 mA into 100 pF swung VOUT from 1.33 to 0.57 V, and on fast line steps at no load the model's VOUT fell below ground. The first came from the release path's unbounded currents, which drove V2 above VIN, and the third from stage 1 and stage 2, whose ideal sources drove V1 and V2 past the rails. The model now limits each source by its headroom and bounds the release current (Behavioural model, sections Equations and Parameters, and the design failures document, Model lost on the release and on supply steps), and the run above has no failed run. The swing at slow_hot did not recur after that change, and it was not traced on its own. The limits that remain are those of the comparisons above:

* The model reads the undershoot and the overshoot low, by 11 to 41 % at the points run on transistors, and most on the fastest edges without load capacitance.
* On fast falling supply ramps the model's dip is a third to two fifths smaller than the transistors'.
* The model's settling after the step exceeds the transistors' at slow_hot (10.2 us against 7.1 us, Behavioural model, section Agreement), and the cause has not been traced.
