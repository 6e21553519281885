Quiescent budget
================

The regulator's quiescent current is judged at tt, no load, 1.2 V setting, and must stay at or below 100 uA with the 2 uA bench bias included (target 95 uA). The table splits the supply current of the schematic at that point by block. Each block's figure is the sum of the currents that its devices draw from VIN, from an operating point of the quiescent bench (`signoff sim signoff/ldo.toml quiescent --corner tt --schematic`, design as committed with the pull-down, the release pull-up and the hold). The pass device's current is the sum of everything that VOUT carries at no load: the feed-forward device's standing current, the divider, the hot standing current and the core's VOUT-side bias.

.. list-table::
   :header-rows: 1

   * - part
     - uA at tt
     - notes
   * - bench bias
     - 2.0
     - from its own source
   * - bias lines and bias-valid current
     - 6.6
     -
   * - stage 1
     - 9.6
     - tail 4.0, mirror 5.6
   * - stage 2 gain path and booster A's standing current
     - 16.8
     - XP2V carries booster A's 10 uA
   * - drive A
     - 11.8
     - x40 output at 11.5 uA, four times faster than before
   * - drive A's ramp sensor
     - 1.1
     -
   * - drive B and the booster B and C source
     - 5.7
     -
   * - V2 pull-down
     - 3.9
     - its dead-zone load
   * - release pull-up
     - 2.2
     - the level detector and its replica
   * - dropout hold
     - 0.9
     -
   * - hot standing current's reference
     - 1.0
     -
   * - control block and weak V2 pull-up
     - 3.7
     -
   * - pass device at no load
     - 24.7
     - divider 5.0, hot standing current 11 at 27 C
   * - total
     - 89.9
     - quiescent bench: see the datasheet for every corner

The plan's earlier split (91.9 uA) had a release path of 10.6 uA and drive A at 3.8 uA. The new release pull-up takes 2.2 uA and booster A's sink fell from 20 to 10 uA (XNSA), which paid for the faster drive A, the pull-down and the hold. The trim's level shifters are not built yet and will add to this table.
