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

The bias block sources about 1 uA into BVI when IBIAS is present, and nothing otherwise. MLEAK sinks BVI to VL and sets the threshold. Its gate (leak_gate) is held by MGATEP, MGATEP2 and MGATEN at one PMOS and one NMOS threshold above VL, so MLEAK saturates at every supply and BVI snaps up to the clamp once the bias current passes MLEAK's saturation current. The clamp (MCLAMP1 to MCLAMP4, four NMOS diodes to VSS) keeps the bias current out of VL; the bias block's PMOS output holds BVI below VIN. MSENSE then pulls bias_bad down against MLOAD, a weak pull-up whose gate is on VL, and MOKP and MOKN give bias_ok. MOKP and MOKN are long to limit the crowbar current into VL while bias_bad moves slowly.

With the gate of MLEAK on VIN, MLEAK stayed in triode at 3.6 V, so BVI rose gradually and the detector passed slowly through its crowbar region, and the threshold rose about four times from 1.6 V to 3.6 V at the typical corner. With leak_gate capped the rise is 1.7 times, and most of the remaining spread comes from temperature and process.

CBVI (38 fF) ties BVI to VL, so BVI follows VL when switching charge lifts VL. CBAD (38 fF) ties bias_bad to VIN, so bias_bad stays high while VIN ramps faster than MLOAD can charge it.

The clamp has four diodes because of the charge that PDN's fall puts into VL. PDN drives the gate of drive A's 320/0.5 um supply switch, about 1 pF once its channel forms, and when the NAND pulls PDN from VIN to VL that charge lifts VL by 0.4 to 0.7 V for a few hundred nanoseconds at 3.6 V. With three diodes a valid BVI stood near 1.8 V at fast devices and 3.6 V, no higher than VL plus MSENSE's threshold, so the clamp pinned BVI at the trip point and the lift of VL turned MSENSE off: bias_ok fell, PDN went back to VIN, VL recovered and the cycle repeated every 0.2 to 0.5 us while the bias stayed near the threshold, which kept the regulator from starting after a late bias. With four diodes a valid BVI is free to rise above the trip point and to follow VL through CBVI. At 3.3 and 3.6 V PUB can still fall back once, for about 0.2 us, when PDN first falls, and then stays high (see Known limits).

Select lines
~~~~~~~~~~~~

SEL12 and SEL10 drive the divider's NMOS tap switches, whose sources sit at FB. At start-up FB is near ground while a select line is high, so a select line at 3.6 V would put 3.6 V across a switch's gate. Each line is therefore pulled up by a weak PMOS (0.5/20 um, about 1 uA at 3.6 V) and clamped by three NMOS diodes in series to VSS (MCL12A to MCL12C, MCL10A to MCL10C), which hold it near 2.7 V at 3.6 V and draw nothing below about 2.5 V. The clamp of the high line draws about 0.7 uA at 3.3 V, so the block's static current budget at the typical corner was raised from 3 uA to 4 uA; the regulator's quiescent row still holds. Both lines are driven from the restored inner node of the RANGE input, so a clamped SEL12 never half-opens the driver of SEL10.

Pull-up gate
~~~~~~~~~~~~

A NAND of enh and bias_ok gives PDN, and an inverter after it gives PUB. PUB is at VIN only while the block is enabled and the bias is valid, and at VL (pull-up on) otherwise. PDN is its complement. It drives the output block's pull-down, which takes VOUT to a follower near VL rather than to ground, so the pass device never holds more than about 3.3 V from gate to drain, and the gate of DAW, drive A's 320/0.5 um supply switch in stage 2, which opens drive A's supply while disabled. CPUB (about 200 fF) ties PDN to VIN, so PUB follows VL during a supply ramp as soon as any device conducts. PDN is a capacitive divider of CPUB against the gate loads on it; at 38 fF, PUB was released only at VIN = 0.808 V at slow_cold_high and 3.6 V.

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

The testbench ``benches/blocks/control_tb.sp`` drives three copies of the block. Each has the loads of its next stage (a 10/0.5 um PMOS gate with its source at VIN on PUB, a 10/0.5 um NMOS gate with its source at 0.5 V on SEL12 and on SEL10, and on PDN the output block's 20/0.6 um pull-down NMOS and drive A's 320/0.5 um supply switch, a PMOS with its source at VIN). The pins are driven through 1 kOhm with 100 ns edges. BVI is driven by a copy of the bias block's 2/4 um PMOS output leg, which mirrors a current source returned to VSS as the bench returns IBIAS, with 20 MOhm from BVI to VSS; so BVI stops at VIN, as in the regulator.

* The truth-table copy runs at a fixed supply through 15 states of 3 us, one input edge per state, which visits all eight input combinations and moves each input both ways, including EN with and without the bias.
* The ramp copy sees VIN rise from 0 V in 10 us with EN tied to VIN and no bias current.
* The sweep copy is enabled and sees the bias current rise from 0 to 0.8 uA in 22 us and fall back.

``benches/blocks/control.tcl`` netlists the schematic into ``build/control``, checks that the testbench's stress list names every MOS of the netlist on the nets it has, runs the corners two at a time with one thread each and prints a table. It exits 1 when a figure misses its limit, when a figure is missing or unreadable, when ngspice reports an error, or when a run stops before 45 us. The six corners take about 50 s on two cores. The limits are these.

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
   * - sweep_pub_rises, sweep_pub_falls
     - times that PUB rises past 75% of VIN - VL, and falls below 25% of it, on the sweep
     - 1 to 2 each

Results
-------

The figures below are from the schematic, made by ``tclsh benches/blocks/control.tcl`` on the present design. Static current is the range over the 15 states, the lower end with the bias absent. Every corner passes, with level errors below 5% (the largest, 4.8%, at 1.6 V) and pin currents below 0.5 nA. The device with the largest gate stress is MSENSE at 3.3 and 3.6 V and MNANDPB at 1.6 V. The last column counts PUB's rises on the sweep: 2 is the bounce that Known limits describes.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 11 13 7 11 11 8 7

   * - corner
     - VL (V)
     - VIN - VL max (V)
     - VF - VL (V)
     - static current (uA)
     - stress (V)
     - bias on, off (uA)
     - response pin, bias (us)
     - ramp release (V)
     - PUB rises on the sweep
   * - tt, 27 C, 3.3 V
     - 0.74 to 0.86
     - 2.61
     - 0.88 to 0.90
     - 2.97 to 3.45
     - 2.63
     - 0.30, 0.26
     - 0.12, 0.34
     - 0.62
     - 1
   * - ss, 125 C, 1.6 V
     - 0.09 to 0.20
     - 1.52
     - 0.56 to 0.59
     - 0.21 to 0.31
     - 1.66
     - 0.09, 0.03
     - 0.30, 0.86
     - 0.50
     - 1
   * - ss, -40 C, 1.6 V
     - 0.03 to 0.22
     - 1.57
     - 0.65 to 0.73
     - 0.06 to 0.17
     - 1.73
     - 0.34, 0.27
     - 0.84, 0.52
     - 0.71
     - 1
   * - ff, -40 C, 3.6 V
     - 0.87 to 0.98
     - 2.75
     - 0.93 to 0.95
     - 5.00 to 5.85
     - 2.76
     - 0.44, 0.46
     - 0.12, 0.24
     - 0.62
     - 2
   * - ff, 125 C, 1.6 V
     - 0.13 to 0.21
     - 1.49
     - 0.52 to 0.54
     - 0.38 to 0.51
     - 1.63
     - 0.06, 0.02
     - 0.20, 0.80
     - 0.37
     - 1
   * - ff, 125 C, 3.6 V
     - 0.80 to 0.89
     - 2.82
     - 0.83 to 0.85
     - 4.44 to 5.07
     - 2.86
     - 0.12, 0.13
     - 0.14, 0.38
     - 0.42
     - 2

The crossings of process, supply, temperature and the passives were run with ``tclsh benches/blocks/control.tcl crossings``, also on the schematic of the present design, and all passed. The res and cap columns name the sections used with the MOS corner.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 16 10 14 12

   * - corner
     - VL (V)
     - VIN - VL max (V)
     - static current (uA)
     - stress (V)
     - bias on, off (uA)
     - PUB rises on the sweep
   * - ss, wcs, -40 C, 3.6 V
     - 0.86 to 1.01
     - 2.79
     - 3.39 to 4.00
     - 2.80
     - 0.53, 0.48
     - 1
   * - ss, wcs, 125 C, 3.6 V
     - 0.80 to 0.91
     - 2.84
     - 3.29 to 3.79
     - 2.87
     - 0.16, 0.17
     - 2
   * - tt, typ, 27 C, 1.6 V
     - 0.06 to 0.20
     - 1.54
     - 0.16 to 0.27
     - 1.70
     - 0.20, 0.15
     - 1
   * - tt, typ, 27 C, 3.6 V
     - 0.84 to 0.95
     - 2.79
     - 3.96 to 4.60
     - 2.81
     - 0.31, 0.33
     - 2
   * - ff, bcs, -40 C, 1.6 V
     - 0.06 to 0.22
     - 1.54
     - 0.17 to 0.30
     - 1.69
     - 0.30, 0.25
     - 1
   * - ss, bcs, -40 C, 3.6 V
     - 0.82 to 0.97
     - 2.82
     - 3.57 to 4.17
     - 2.83
     - 0.52, 0.54
     - 2
   * - ff, wcs, 125 C, 3.6 V
     - 0.83 to 0.92
     - 2.79
     - 4.30 to 4.92
     - 2.83
     - 0.12, 0.14
     - 2

At 3.6 V the static current is 4.4 to 5.9 uA in the corner runs above, against 3.0 to 3.5 uA at the typical corner and 3.3 V.

Known limits
------------

* The bias-valid threshold spans 0.06 to 0.53 uA over all runs. It is below 0.1 uA at the hot corners at 1.6 V (0.06 uA at ff and 0.09 uA at ss), 0.12 to 0.16 uA at 125 C and 3.6 V, and above 0.5 uA at ss, -40 C and 3.6 V. A bias of 1 uA and a bias of none are read correctly at every corner. The falling figure includes the detector's release time, which is longest at 1.6 V, so it reads low there.
* During the supply ramp no device conducts below about 0.4 to 0.75 V of VIN, and PUB follows VIN through the gate capacitance of its load until then. The pull-up's own gate drive is below that voltage, which is why the limit on ramp_release_vin_v is 0.8 V.
* VL stands 0.8 to 1.0 V above VSS at 3.6 V, higher than VIN - 3.0 V, and the edges of the truth table lift it by up to 0.25 V for a few hundred nanoseconds. An off tap switch with its source near 0.5 V therefore sees about 0.5 V of gate drive, and briefly more during edges, so the divider must tolerate its leakage.
* With the bias near its threshold, PUB falls back once for about 0.2 us when PDN first falls, at 6 of the 13 corners above (all at 3.6 V) and at typical_bcs (3.3 V) and fast_cold_wcs of the crossings file: the switch's gate charge still lifts VL by 0.4 to 0.7 V, and the detector, which has no hysteresis, reads the bias as absent once before it settles. A driver that took that charge to VSS instead (Design failures, 'Late bias and drive A's supply switch') removed the bounce in this bench but stopped a regulator run on a too small timestep, and was not kept.
* The floor clamp of the output block draws its current from VF through MTOP, whose small-signal resistance is a few hundred kOhm. No figure for that load is shown here.
* Only the schematic has been simulated, without wire loads or mismatch. The testbench's own measurements (levels, response times, stress, the threshold crossing and the count of PUB's rises) have no separate tests in ``tests/cases``.
