Control block
=============

The control block (``xschem/control.sch``, subcircuit ``control``) holds the regulator's enable, range and bias-valid logic. It makes its own low-stress logic domain between a floor rail VL and VIN, and every logic signal swings between those two rails. A PMOS gate driven from this domain with its source at VIN, or an NMOS tap switch with its source near 0.5 V, therefore never sees more than VIN - VL on its oxide. The block needs no bias current and works with IBIAS absent. Every device is sg13_hv_nmos, sg13_hv_pmos, rppd or cap_cmim, and each carries a note on its size in the schematic.

Circuit
-------

Floor rail
~~~~~~~~~~

MTOP (3/20 um) and MBOT (4/2 um) are diode-connected PMOS devices in series from VIN to VL, each in its own well. MTOP is long, so it carries its current of up to 4 uA in strong inversion near its zero temperature coefficient point. Its small positive coefficient offsets MBOT's negative one, and VIN - VL at 3.6 V moves by less than 0.1 V from -40 C to 125 C. VF is the node between the two, one PMOS diode drop above VL. RFLOOR (rppd, 400 kOhm) takes VL to VSS while the string is off at low VIN. MFLOOR, a diode-connected NMOS from VL to VSS, sinks the current that the logic pushes into VL, so 2 uA lifts VL by less than 0.2 V. CFLOOR (3 pF) absorbs the charge that an edge dumps into VL.

A floor made of the string and a resistor alone cannot sink current. With 400 kOhm, a crowbar current of 2 uA lifts VL by about 0.8 V, and in a DC sweep of the bias current at 3.6 V the detector stalled half way, its own crowbar current holding VL up. MFLOOR removes that failure.

Pin inputs
~~~~~~~~~~

EN and RANGE each enter through a PMOS (MENPASS, MRGPASS) whose gate is on VL and whose well is on the inner node. A pin at VIN is passed fully. A pin at 0 V leaves the inner node one PMOS threshold above VL, and no oxide sees more than VIN - VL. The first inverter (MENP, MENN) is ratioed for a high trip point, and its output drives MENKEEP, a long NMOS that restores the inner node to VL. MENKEEP is about 100 times weaker than MENPASS, so a rising pin overrides it. One more inverter gives the internal enable line enh, and two give SEL12 and SEL10. A pin draws leakage only.

Bias-valid detector
~~~~~~~~~~~~~~~~~~~

The bias block sources about 1 uA into BVI when IBIAS is present, and nothing otherwise. MLEAK sinks BVI to VL and sets the threshold. Its gate (leak_gate) is held by MGATEP, MGATEP2 and MGATEN at one PMOS and one NMOS threshold above VL, so MLEAK saturates at every supply and BVI snaps up to the clamp once the bias current passes MLEAK's saturation current. The clamp (MCLAMP1 to MCLAMP3, three NMOS diodes to VSS) holds BVI below 2.9 V and keeps the bias current out of VL. MSENSE then pulls bias_bad down against MLOAD, a weak pull-up whose gate is on VL, and MOKP and MOKN give bias_ok. MOKP and MOKN are long to limit the crowbar current into VL while bias_bad moves slowly.

With the gate of MLEAK on VIN, MLEAK stayed in triode at 3.6 V, so BVI rose gradually and the detector passed slowly through its crowbar region, and the threshold rose about four times from 1.6 V to 3.6 V at the typical corner. With leak_gate capped the rise is 1.7 times, and most of the remaining spread comes from temperature and process.

CBVI (38 fF) ties BVI to VL, so BVI follows VL when switching charge lifts VL. CBAD (38 fF) ties bias_bad to VIN, so bias_bad stays high while VIN ramps faster than MLOAD can charge it.

Select lines
~~~~~~~~~~~~

SEL12 and SEL10 drive the divider's NMOS tap switches, whose sources sit at FB. At start-up FB is near ground while a select line is high, so a select line at 3.6 V would put 3.6 V across a switch's gate. Each line is therefore pulled up by a weak PMOS (0.5/20 um, about 1 uA at 3.6 V) and clamped by three NMOS diodes in series to VSS (MCL12A to MCL12C, MCL10A to MCL10C), which hold it near 2.7 V at 3.6 V and draw nothing below about 2.5 V. The clamp of the high line draws about 0.7 uA at 3.3 V, so the block's static current budget at the typical corner was raised from 3 uA to 4 uA; the regulator's quiescent row still holds. Both lines are driven from the restored inner node of the RANGE input, so a clamped SEL12 never half-opens the driver of SEL10.

Pull-up gate
~~~~~~~~~~~~

A NAND of enh and bias_ok gives PDN, and an inverter after it gives PUB. PUB is at VIN only while the block is enabled and the bias is valid, and at VL (pull-up on) otherwise. PDN is its complement and drives the output block's pull-down, which takes VOUT to a follower near VL rather than to ground, so the pass device never holds more than about 3.3 V from gate to drain. CPUB (about 200 fF) ties PDN to VIN, so PUB follows VL during a supply ramp as soon as any device conducts. PDN is a capacitive divider of CPUB against the gate loads on it; at 38 fF, PUB was released only at VIN = 0.808 V at slow_cold_high and 3.6 V.

Ports
-----

The subcircuit's ports are in this order.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - function
   * - VIN
     - supply
     - 1.6 to 3.6 V
   * - VSS
     - supply
     - ground
   * - EN
     - input
     - 0 or VIN, high enables, leakage only
   * - RANGE
     - input
     - 0 or VIN, high selects the 1.2 V output, leakage only
   * - BVI
     - input
     - bias current from the bias block, about 1 uA when valid and none otherwise
   * - VL
     - output
     - floor rail, 0.03 to 0.2 V at VIN = 1.6 V and 0.7 to 1.0 V at 3.3 to 3.6 V
   * - VF
     - output
     - one PMOS diode drop above VL, for the V2 floor clamp of the output block
   * - PDN
     - output
     - gate of the disabled pull-down: VL when EN is high and the bias is valid, VIN otherwise
   * - PUB
     - output
     - gate of the V2 pull-up: VIN when EN is high and the bias is valid, VL otherwise
   * - SEL12
     - output
     - VIN when RANGE is high, VL otherwise
   * - SEL10
     - output
     - complement of SEL12

Verification
------------

The testbench ``benches/blocks/control_tb.sp`` drives three copies of the block. Each has the loads of its next stage (a 10/0.5 um PMOS gate with its source at VIN on PUB, a 10/0.5 um NMOS gate with its source at 0.5 V on SEL12 and on SEL10, and the output block's 20/0.6 um pull-down NMOS on PDN). The pins are driven through 1 kOhm with 100 ns edges. BVI is driven by a current source with 20 MOhm in parallel, both returned to VSS as the bench returns IBIAS.

* The truth-table copy runs at a fixed supply through 15 states of 3 us, one input edge per state, which visits all eight input combinations and moves each input both ways, including EN with and without the bias.
* The ramp copy sees VIN rise from 0 V in 10 us with EN tied to VIN and no bias current.
* The sweep copy is enabled and sees the bias current rise from 0 to 0.8 uA in 22 us and fall back.

``benches/blocks/control.tcl`` netlists the schematic into ``build/control``, checks that the testbench's stress list names every MOS of the netlist on the nets it has, runs the corners two at a time with one thread each and prints a table. It exits 1 when a figure misses its limit, when a figure is missing or unreadable, when ngspice reports an error, or when a run stops before 45 us. The six corners take about 30 s on two cores. The limits are these.

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - figure
     - meaning
     - limit
   * - level_failures
     - checks where an output is more than 10% of VIN - VL from its rail, taken 1 us after a pin edge, 2 us after a BVI edge and at the end of each state
     - 0
   * - pin_response_max_us, bias_response_max_us
     - time from the start of an input edge to an output's last mid-swing crossing
     - 1, 2
   * - headroom_max_v
     - largest VIN - VL in any run, at any time
     - 3.0
   * - stress_max_v
     - largest gate-source or gate-drain voltage of any MOS of the block in any run, at any time, from the saved node voltages
     - 3.0
   * - iq_max_ua
     - largest VIN current at the end of a state, at tt_27c_3v3 only
     - 4.0
   * - pin_current_max_na
     - largest EN or RANGE current at the end of a state
     - 10
   * - ramp_release_vin_v
     - VIN when PUB last stood more than 10% of VIN - VL above VL during the ramp
     - 0.8
   * - bias_on_ua, bias_off_ua
     - net current into BVI where PUB crosses mid-swing on the sweep, rising and falling
     - 0.05 to 0.6, at least 0.01

Results
-------

The figures below are from the schematic, made by ``tclsh benches/blocks/control.tcl``. Static current is the range over the 15 states, the lower end with the bias absent. Every corner passes, with level errors below 0.001% and pin currents below 0.3 nA, and the device with the largest gate stress is MSENSE at every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 13 9 9 14 8 13 10 10

   * - corner
     - VL (V)
     - VIN - VL max (V)
     - VF - VL (V)
     - static current (uA)
     - stress (V)
     - bias on, off (uA)
     - response pin, bias (us)
     - ramp release (V)
   * - tt, 27 C, 3.3 V
     - 0.74 to 0.86
     - 2.61
     - 0.88 to 0.90
     - 2.97 to 3.45
     - 2.63
     - 0.33, 0.28
     - 0.14, 0.20
     - 0.65
   * - ss, 125 C, 1.6 V
     - 0.09 to 0.17
     - 1.53
     - 0.57 to 0.59
     - 0.21 to 0.31
     - 2.45
     - 0.09, 0.03
     - 0.28, 0.88
     - 0.51
   * - ss, -40 C, 1.6 V
     - 0.03 to 0.20
     - 1.57
     - 0.65 to 0.73
     - 0.06 to 0.17
     - 2.65
     - 0.35, 0.27
     - 0.76, 0.58
     - 0.75
   * - ff, -40 C, 3.6 V
     - 0.87 to 0.98
     - 2.75
     - 0.93 to 0.95
     - 5.00 to 5.85
     - 2.76
     - 0.49, 0.44
     - 0.12, 0.14
     - 0.68
   * - ff, 125 C, 1.6 V
     - 0.13 to 0.19
     - 1.49
     - 0.53 to 0.54
     - 0.38 to 0.51
     - 2.06
     - 0.07, 0.02
     - 0.20, 0.70
     - 0.39
   * - ff, 125 C, 3.6 V
     - 0.80 to 0.89
     - 2.82
     - 0.83 to 0.85
     - 4.44 to 5.07
     - 2.86
     - 0.28, 0.28
     - 0.14, 0.18
     - 0.45

The crossings of process, supply, temperature and the passives were run once with ``tclsh benches/blocks/control.tcl crossings``, also on the schematic, and all passed. That run predates the select-line clamps and has not been repeated, so its static currents are about 0.7 uA low at 3.3 V and above. The res and cap columns name the sections used with the MOS corner.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 16 10 14

   * - corner
     - VL (V)
     - VIN - VL max (V)
     - static current (uA)
     - stress (V)
     - bias on, off (uA)
   * - ss, wcs, -40 C, 3.6 V
     - 0.86 to 1.01
     - 2.79
     - 2.52 to 3.16
     - 2.81
     - 0.56, 0.50
   * - ss, wcs, 125 C, 3.6 V
     - 0.81 to 0.91
     - 2.84
     - 2.48 to 3.01
     - 2.88
     - 0.19, 0.16
   * - tt, typ, 27 C, 1.6 V
     - 0.06 to 0.18
     - 1.54
     - 0.16 to 0.27
     - 2.42
     - 0.21, 0.15
   * - tt, typ, 27 C, 3.6 V
     - 0.84 to 0.95
     - 2.79
     - 2.92 to 3.61
     - 2.81
     - 0.35, 0.31
   * - ff, bcs, -40 C, 1.6 V
     - 0.06 to 0.20
     - 1.55
     - 0.17 to 0.30
     - 2.28
     - 0.32, 0.25
   * - ss, bcs, -40 C, 3.6 V
     - 0.82 to 0.97
     - 2.82
     - 2.69 to 3.32
     - 2.84
     - 0.57, 0.51
   * - ff, wcs, 125 C, 3.6 V
     - 0.83 to 0.92
     - 2.79
     - 3.20 to 3.86
     - 2.83
     - 0.31, 0.31

At 3.6 V the static current is 4.4 to 5.9 uA in the corner runs above, against 3.0 to 3.5 uA at the typical corner and 3.3 V.

Known limits
------------

* The bias-valid threshold spans 0.07 to 0.57 uA over all runs. It is below 0.1 uA at the hot corners at 1.6 V (0.07 uA at ff and 0.10 uA at ss) and above 0.5 uA at ss, -40 C and 3.6 V. A bias of 1 uA and a bias of none are read correctly at every corner. The falling figure includes the detector's release time, which is longest at 1.6 V, so it reads low there.
* During the supply ramp no device conducts below about 0.4 to 0.75 V of VIN, and PUB follows VIN through the gate capacitance of its load until then. The pull-up's own gate drive is below that voltage, which is why the limit on ramp_release_vin_v is 0.8 V.
* VL stands 0.8 to 1.0 V above VSS at 3.6 V, higher than VIN - 3.0 V, and the edges of the truth table lift it by up to 0.25 V for a few hundred nanoseconds. An off tap switch with its source near 0.5 V therefore sees about 0.5 V of gate drive, and briefly more during edges, so the divider must tolerate its leakage.
* With the bench's ideal current source BVI rises to the clamp, up to 2.85 V at 1.6 V. The bias block's PMOS output stops at VIN.
* The floor clamp of the output block draws its current from VF through MTOP, whose small-signal resistance is a few hundred kOhm. No figure for that load is shown here.
* Only the schematic has been simulated, without wire loads or mismatch. The testbench's own measurements (levels, response times, stress and the threshold crossing) have no separate tests in ``tests/cases``.
