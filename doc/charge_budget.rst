V2 charge budget
================

On a 0 to 20 mA step the pass gate V2 must fall from its no-load level to the level that carries 20 mA, and VOUT sags until it gets there. The charge comes off CP (12 pF from V2 to VOUT, two 63.2 um MIM units at about 1.5 fF/um2) and the pass device's gate. Booster A is the only fast pull-down on V2. It discharges V2 into SA, so its charge beyond its 20 uA sink is bounded by Ct times the rise of SA relative to VOUT. Stage 2's mirror only removes pull-up (12 to 3 uA), and stage 1 slews V1 at 4 uA into Cm (12 pF) once the edge is over.

Figures
-------

The table comes from `make booster` (benches/blocks/booster.sp) on the schematic netlists, 1.2 V setting, 100 pF, 0 to 20 mA in 100 ns. V2's travel is the difference between the no-load V2 and the V2 of a second regulator held at 20 mA. The CP charge is CP times V2's travel less VOUT's drop, the part of the budget that flows through CP; the gate charge of the 3.5 mm pass device comes on top and is not separated here.

.. list-table::
   :header-rows: 1

   * - corner
     - V2 travel (mV)
     - CP charge (pC)
     - booster A charge, 1.0 to 1.2 us (pC)
     - travel done at the edge's end
     - VOUT drop at the edge's end (mV)
     - VOUT recovery after the edge (mV/us)
   * - tt
     - 545
     - 4.6
     - 6.0
     - 0.998
     - 161
     - 119
   * - slow_hot
     - 708
     - 5.1
     - 8.1
     - 0.970
     - 282
     - 397
   * - slow_cold
     - 500
     - 4.2
     - 6.0
     - 0.985
     - 147
     - 164
   * - fast_cold
     - 462
     - 3.9
     - 4.6
     - 0.996
     - 140
     - 134
   * - fast_hot
     - 675
     - 5.3
     - 7.0
     - 0.977
     - 231
     - 166

Reading
-------

By the end of the edge V2 has made 97 to 100 % of its travel at every corner, so the deficit is not the total charge but its timing. At slow_hot the no-load pass device sits in subthreshold (VSG about 0.37 V), and V2 must fall about 0.3 V before the pass device carries the ramp at all, so most of the sag builds up in the first tens of nanoseconds while booster A's gate is still rising. The design review of the first schematic (finding B1) traces this on probed waveforms.

A path that meets 150 mV at slow_hot must move V2 about 0.3 V within roughly 10 ns of the edge, on a VOUT drop of a few tens of millivolts. The attempts made at that, and why each was not kept, are listed with the undershoot row in signoff/pending and in the failures document.
