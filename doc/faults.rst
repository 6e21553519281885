Planted faults
==============

The faults check of ``signoff run`` applies each patch under ``tests/faults`` to a copy of the tree, rebuilds what the patch touches and reruns the row that the fault names. The fault is caught only when that row fails in the copy and passes on the tree itself. A run that crashes or prints no figure does not count. Each patch begins with a note that it is a deliberate test bug and not a design change.

The regulator's configuration simulates bias, stage 1 and stage 2 from the drawn core's extraction, so a patch to their schematics would change nothing. Its two circuit faults are therefore planted in the output block and the divider, which are still simulated from their schematics, and they aim at rows with a single corner to keep the rerun short. The layout fault of the drawn core (``release_diode_drain.patch``: the release detector's replica diode LD has its drain taken to its neighbour's LT track, caught by LVS) is listed in ``signoff/ldo_core.toml``.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 22 38 12 14 14

   * - patch
     - slip
     - row
     - with the fault
     - without
   * - ``pass_device_length.patch``
     - The pass PMOS MP in ``xschem/output.sch`` is entered with a length of 1 um in place of 0.5 um.
     - dropout (slow_hot, 1.2 V)
     - 354.1 mV
     - 172.2 mV
   * - ``divider_unit_length.patch``
     - Every one of the twelve rppd units in ``xschem/divider.sch`` is entered with a length of 15.4 um in place of 154 um.
     - quiescent (tt, 1.2 V and 1.0 V)
     - 134.7 uA and 125.2 uA
     - 90.4 uA and 88.3 uA
   * - ``trim_nominal_code.patch``
     - The trim register in ``rtl/trim.sv`` drives the ladder with its two's complement code as stored, without the offset to binary, so a cleared register selects an end of the ladder.
     - trim_logic_failures (one Icarus run)
     - 42 of 46 checks
     - 0

The limits are 250 mV for dropout, 100 uA for the quiescent current and no failed check for the trim logic. The figures of the table come from the fault runs of ``signoff run signoff/ldo.toml`` on the present design. The longer pass device roughly halves its current at a given gate drive, so its triode resistance at 20 mA doubles, and the dropout doubles with it. The pass device's large-signal current and gate capacitance are parameters of the behavioural model, which this fault therefore moves. Before the V2 pull-down and the release pull-up were added, on a copy with the patch applied, ``signoff sim signoff/ldo.toml model --corner tt`` gave a model undershoot of 267.7 mV against 148.6 mV on the tree itself, so the model_undershoot row turns from met to missed, and the model's phase margin fell from 60.5 to 58.3 deg. The pass gate's capacitance that the bench fits doubled (c2_on 6.6 to 12.5 pF), and the transistors' own undershoot in that bench rose from 167.2 to 281.1 mV (extracted core with schematic output, divider and control). The short divider units keep the divider's ratio, so VOUT still regulates (-1.9 mV at 1.2 V), but the string falls to about a tenth of its 240 kOhm and draws about 49 uA in place of 5 uA at 1.2 V.

A slip of ten times in the pass device's width (350 um, or 10 um entered as the total for 350 fingers) was tried and not kept. VOUT then collapses at 20 mA before the supply ramp starts, the dropout measurement finds no reference output and prints no figure, and such a run is not a catch.

Runs
----

Every figure above comes from the extracted core with the schematic netlists of the output block, the divider and the control block. The figures without the fault were made on the tree itself, and those with the fault on a copy of the tree with the patch applied (``patch -p1``) and ``make netlist layout`` run there.

.. code-block:: sh

   signoff sim signoff/ldo.toml dropout --corner slow_hot --out build/faults/dropout
   signoff sim signoff/ldo.toml quiescent --corner tt --out build/faults/quiescent

``signoff run signoff/ldo.toml --only faults -j 2`` on the tree planted each patch in its own copy. It reran dropout in 18 s and quiescent in 24 s, and reported both rows as failed with the figures above. The check also runs every row on a clean copy to show that the named rows pass without the fault. That clean run is as long as the regulator's whole spec check with its mismatch samples. That run was stopped before it finished.

The trim logic's fault was planted by ``signoff run signoff/ldo.toml --only faults -v --out /tmp/sf`` on the design with the trim logic, which reran trim_logic_failures in its copy and reported it as failed with 42 failed checks. That run was also stopped during its clean run. Without the fault the same bench reads 0. In the whole ``signoff run signoff/ldo.toml`` of the clean-clone CI of the commit that added the trim logic, the faults check passed all three faults.
