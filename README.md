# Elevon-rail

Elevon-rail is an output-capacitorless low-dropout regulator for a power-management chip on IHP SG13G2. It runs from 1.6 to 3.6 V and supplies a digital domain at 1.2 V or 1.0 V (RANGE pin) with 0 to 20 mA into 0 to 100 pF, from -40 to 125 C, with no external capacitor. The loop is a three-stage amplifier with transconductance-with-capacitances feedback compensation (TCFC), a push-pull output and slew-rate enhancement: the compensation capacitors couple an output spike onto current boosters whose gates are driven the opposite way, so they discharge or charge the pass gate during a load step and fall back to their bias once VOUT settles. Every transistor is sg13_hv, every resistor rppd and every capacitor cap_cmim.

The architecture follows "An Output-Capacitorless Low-Dropout Regulator with Slew-Rate Enhancement" (Ni et al., Micromachines 13, 2022), sections 2 and 3, moved to 3.3 V thick-oxide devices.

## Block diagram

```
            +--------+ V1  +-------------------------------+ V2   +----------------+
 VREF ----->| stage1 |---->| stage2                        |----->| output         |
 FB ------->| folded |     |  pair against replica level   |      |  pass PMOS     |--+--> VOUT
            | cascode|     |  drive A -> booster A (SA)    | VFF  |  FF NMOS       |  |
            +--------+     |  drive B -> boosters B, C (SB)|----->|  V2 pull-up,   |  |
                ^   ^      +--------^-------------^--------+      |  clamp, CP     |  |
                |   |               |SA           |SB             +----------------+  |
                |   +-- hold (V1, in dropout)                                         |
                |       pulldown (V2, on a VOUT drop)  release (V2, VFF, on a rise)    |
                |       standing (VOUT, rises with temperature)                        |
                +---- Cm ----+      +---- Ct --+  +---- Cb --+                         |
                             +-----------------+-------------+-------------------------+
 IBIAS --> [ bias: mirrors, cascode line, BVI ]
 ldo_core = bias, stage1, stage2, hold, pulldown, release, standing, Cm, Ct, Cb
 EN, RANGE --> [ control: VL..VIN logic, bias valid, PUB, SEL12, SEL10, VL, VF ]
 VOUT --> [ divider: 12 x 20 kOhm rppd, tap 5 (1.2 V) or 6 (1.0 V) ] --> FB
```

| block | form | contents |
|---|---|---|
| bias | xschem | IBIAS pin diode (the NMOS bias line), PMOS line, NMOS cascode line, replica for the degenerated sinks, bias-valid current |
| stage1 | xschem | PMOS pair of four 10u/2u units a side with its n-well on the common source, degenerated folding sinks with NMOS cascodes, degenerated PMOS mirror load, and CL through CK, which takes out of V1 what drive A's coupling feeds in while VIN ramps |
| stage2 | xschem | NMOS pair against a replica level, x10 mirror into V2, drive A (x40, 11.5 uA) and drive B, boosters A, B and C with their source biases, drive A's ramp sensor, which feeds its gate the current a VIN ramp needs in either direction, and drive A's supply switch, which PDN opens while disabled |
| pulldown | xschem | V2 pull-down: a common-gate sensor on 4 pF from VOUT against a dead zone, bounded at about 0.4 mA |
| release | xschem | V2 and VFF pull-up: a level detector on 6 pF from VOUT that settles back to its replica in about a microsecond, against a dead zone of 1.6 times its rest current, bounded at about 0.3 mA and held off while stage 1 is wound down |
| standing | xschem | a standing current on VOUT from an NMOS whose gate sits on VREF through 100 kOhm and 1 pF: 11 uA at 27 C, 31 uA at slow_hot, capped near 60 uA |
| hold | xschem | V1 hold for recovery from dropout, switched on by a V2-floor detector and a pass-device VSD sense |
| output | xschem | 3.5 mm pass PMOS, feed-forward NMOS, V2 pull-ups, V2 floor clamp, CP (8.2 pF V2 to VOUT, two units), CF and CU, and the disabled state: GB lifted and GA pulled to ground, V2 clamped about 3.1 V above VOUT, VOUT pulled toward ground |
| divider | xschem | twelve matched rppd units of 2 x 154 um, NMOS tap switches (L = 0.6 um) into FB |
| control | xschem | floor rail VL, VF, EN and RANGE entry, bias-valid detector with a four-diode clamp on BVI, pull-up gate PUB, and PDN for the output block's pull-down and drive A's supply switch |
| ldo_core | SPICE (spice/ldo_core.spice), drawn in Magic (layout/ldo_core.tcl) | bias, stage1, stage2, hold, pulldown, release, standing, Cm, Ct, Cb, each capacitor two MIM units |
| ldo | SPICE (spice/ldo.spice) | ldo_core, output, divider, control |
| trim | SystemVerilog (rtl/trim.sv), kit's 1.2 V standard cells at VDDD | the one-time trim's register and serial port, its write-once lock and the selection of the setting's code (Trim logic); its fine ladders and level shifters are not built yet, so it is not yet part of ldo |

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VIN | supply | 1.6 to 3.6 V | input and supply of every block |
| VSS | supply | 0 V | ground and substrate |
| VREF | input | 0.5 V | reference, through the source's own 10 kOhm |
| IBIAS | input | 2 uA into the pin | bias current |
| EN | input | 0 or VIN | high enables; low turns the pass device off and holds VOUT near ground, from regulation or from power-up, over VIN of 1.6 to 3.6 V. Above about 3.1 V of VIN the pass gate is held no more than about 3.1 V above VOUT, so a load of 0 to 20 mA drawn while disabled never puts more than 3.3 V on any gate oxide |
| RANGE | input | 0 or VIN | high selects 1.2 V, low selects 1.0 V |
| VOUT | output | 1.2 or 1.0 V | 0 to 20 mA, 0 to 100 pF |

While EN is low the bias stays on, and boosters A, B and C are held off: GB is lifted to VIN, and a switch opens drive A's supply, so that drive A stops feeding booster A, GA is held at ground, and stage 2 can no longer pull V2 down. A 1 mm pull-up holds the pass gate at VIN until VIN passes a threshold, near 2 V of VIN at 27 C and below 1.6 V at 125 C; above it the pass gate is held by weak pull-ups and clamped about 3.1 V above VOUT. With drive A held off, those weak pull-ups turn the pass device off at 1.6 V even where the 1 mm pull-up stays off, whether EN falls after the regulator has run or is low from power-up. A pull-down holds VOUT near ground. The disabled supply current is in the results table.

## Results

The figures below come from one `signoff run signoff/ldo.toml` (the run that `make test` makes), in the clean-clone .ci/run of the commit that moved the error bench to a 50 ns step, on the extracted core: bias, stage1, stage2, hold, pulldown, release, standing, Cm, Ct and Cb come from Magic's extraction of the drawn core (wiring capacitance, no wire resistance), while the output block, the divider and the control block are schematic netlists with their estimated wire loads. signoff's own tables call such runs "on the schematic" because some cells are not drawn. Each figure is the worst over the four locked corners (tt: 3.3 V, 27 C; slow_hot: ss, 1.6 V, 125 C; slow_cold: ss, 1.6 V, -40 C; fast_cold: ff, 3.6 V, -40 C), the project's own fast_hot corner (ff, 1.6 V, 125 C) and both settings, unless the row names fewer. Rows that are not met stand in `signoff/pending` with their best figures. The model rows are figures of the Verilog-A model (Behavioural model), whose parameters the model bench takes from block runs at the corner.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| regulation at the typical corner | at most 15 mV | 1.93 mV | tt, 1.2 V | met |
| regulation, 0, 1 and 20 mA | at most 15 mV | 7.38 mV at no load, read 18 to 20 us after the ramp while VOUT still settles from its start-up (0.96 mV at 58 to 60 us in an ngspice run of a copy of that deck that keeps no load to 90 us); 0.97 mV at 1 mA and 1.03 mV at 20 mA | slow_cold, 1.2 V | met |
| untrimmed error at 1 mA, mean and 3 sigma of 30 samples | within 15 mV | -12.2 mV (mean -1.8 mV, sigma 3.5 mV) | tt, 1.2 V | met |
| the same at fast_hot (project row) | within 15 mV | -12.4 mV | fast_hot, 1.2 V | met |
| phase margin, 0 to 20 mA, 0 to 100 pF, worst of two probes | at least 45 deg | 52.0 deg | slow_cold, no load, 100 pF, 1.0 V | met |
| start-up from a 10 us VIN ramp | at most 50 us | 18.3 us | slow_cold, 1.2 V | met |
| start-up from EN | at most 50 us | 24.1 us | slow_cold, 1.2 V | met |
| undershoot, 0 to 20 mA in 100 ns, 100 pF | at most 150 mV | 157 mV (157 mV at fast_hot, 148 mV at tt, 113 mV at slow_cold, 100 mV at fast_cold); not met at ff, 3.6 V, 125 C either, where it is larger | slow_hot, 1.0 V | not met |
| settling to 12 mV after each edge | at most 3 us | 2.87 us | slow_cold, 1.2 V | met |
| dropout at 20 mA, slow_hot | at most 250 mV | 172 mV | slow_hot, 1.2 V | met |
| quiescent current at no load, tt | at most 100 uA | 90.3 uA | tt, 1.2 V | met |
| quiescent current at every corner (project row) | at most 150 uA | 124.1 uA (64.9 at slow_cold, 88.3 at fast_cold, 101.5 at slow_hot) | fast_hot, 1.2 V | met |
| PSR at 1 kHz and 20 mA (stretch) | at least 45 dB | 44.4 dB (60.1 dB at tt) | slow_hot, 1.2 V | not met |
| undershoot reduction by the boosters (stretch) | at least 30 % | 19.5 % (27.8 to 36.8 % at the other corners) | tt, 1.2 V | not met |
| model against transistors, undershoot at tt | at most 20 % | 27.9 % (model 104.1 mV against 144.3 mV) | tt, 1.2 V | not met |
| overshoot after the 20 to 0 mA release (project row) | at most 150 mV | 240 mV (144 mV at slow_cold, 203 mV at tt) | fast_hot, 1.0 V | not met |
| VOUT during a 10 us VIN ramp to the other end of the range and back (project row) | within 60 mV | 47.6 mV | slow_hot, no load, 1.2 V | met |
| ringing after a 1 to 2 mA step, to within 2 mV (project row) | at most 1 us | 0.88 us | slow_hot, 1.2 V | met |
| VOUT with IBIAS absent or 20 us late, no load current, 100 pF; not met with 0 pF (project row) | at most 100 mV | 89.0 mV | fast_cold, 1.0 V | met |
| start with IBIAS arriving after VIN (a step or 5 or 20 us ramps 10 us after the ramp, or a 30 us ramp during it), VOUT 60 us after the bias starts, 1 mA and 100 pF, at every corner and at ff, 3.6 V, 125 C (project rows) | within 15 mV | 3.26 mV at ff, 3.6 V, 125 C; at most 1.93 mV at the corners. From the sign-off run of the clean-clone CI of this design (the Electrical characteristics document), not from the run above | ff, 3.6 V, 125 C, 1.2 V | met |
| recovery from dropout, VIN from the corner's supply to 1.2 V and back in 10 us ramps (project row) | at most 60 mV above the setting | 271 mV; 11 of 30 points above 60 mV | slow_cold, no load, 1.0 V | not met |
| gate stress (gate-source, gate-drain, or gate-bulk where no channel is formed) over a ramp, EN, RANGE, a load step and a disabled 0 to 20 mA load (project row) | at most 3.3 V | 3.19 V | fast_cold | met |
| the same at tt, 3.6 V, 27 and 125 C (project row) | at most 3.3 V | 3.26 V | tt, 3.6 V, 125 C | met |
| VOUT from 20 us after a 20 to 0 mA release into no load, 0 and 10 pF (project row) | within 15 mV | 319 mV (204 to 245 mV at slow_hot; at most 1.92 mV at the other corners) | tt, 1.0 V, 10 pF | not met |
| VOUT from 20 us after EN falls once regulating, 1 mA and 100 pF or no load and 0 pF (project row) | at most 100 mV | 11.8 mV, at most 0.19 mV at the 1.6 V corners | fast_cold, no load | met |
| the same at tt with VIN at 1.6 V (project row) | at most 100 mV | 0.03 mV | tt, 1.6 V, 1.2 V, no load | met |
| VIN current with EN low and the bias present (project row) | at most 100 uA | 111.6 uA (30.3 to 50.1 uA at the other corners) | fast_cold | not met |
| failed checks of the trim logic's testbench, and unknown outputs after reset | 0 | 0 and 0 (RTL in Icarus; from the sign-off run of the clean-clone CI of the commit that capped the disabling bench's step, not from the run above) | one run | met |
| violations after routing the trim logic, worst slack at 1.08 V, 125 C and at 1.32 V, -40 C with a 5 % derate | 0, at least 0 | 0, 0.472 ns and 0.196 ns (routed logic with the flow's extracted parasitics; same run) | one run | met |
| VOUT at the AC benches' operating points (project rows) | within 15 mV | -1.93 mV | tt, 1.2 V | met |

The drawn core (`signoff run signoff/ldo_core.toml`) passes DRC, LVS and extraction, its own error row (within 15 mV, 30 samples at tt) and its layout fault, and ends SIGNOFF PASS. It measures 78,876 um2 (ldo_core.area_um2 of `signoff run signoff/ldo_core.toml --only drc,lvs` on this design), as two columns of device rows under the MIM array (0.239 mm2 before). The quiescent budget by block is in the Quiescent budget document. Three attempts at the PSR stretch row, made by hand on a copy of the schematic netlist of the psr bench at slow_hot (CF removed, stage 2's mirror and stage 1's load at twice their length), each moved it by less than 0.1 dB: at 1.6 V and 20 mA the pass device works close to triode and the loop's unity crossing falls to about 100 kHz, which leaves little loop gain at 1 kHz. The stretch row on the boosters' share of the undershoot reads 19.5 % at tt and 27.8 to 36.8 % at the other corners; it gates nothing.

## Release status

`signoff run signoff/ldo_core.toml --release` ends SIGNOFF PASS. `signoff run signoff/ldo.toml --release` ends SIGNOFF FAIL, with the figures of the table above:

- the overshoot row is the project's own. It names the records of three attempts as out of reach (doc/attempts), so the release accepts it as unmet and prints it.
- the undershoot row belongs to the specification's locked limits, which the project's configuration cannot mark out of reach, so the release fails on it.
- dropout_recovery and disabled_current are project rows, not yet met and with no attempts recorded. The one-time trim's logic is built and meets its rows, but its fine ladders, level shifters and trim bench are not built yet, so trimmed_error stands open.
- no_load_release is a project row that shows a fault of the design: a limit cycle after a load release into no load at slow_hot. The attempts at it are recorded in the design failures document; it is not fixed.

Each unmet row stands in `signoff/pending` with its best figure.

![drawn core](doc/ldo_core_layout.png)

## Use

The project needs the `signoff` command of this machine, ngspice 45, OpenVAF, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), Tcl 8.6, a Python with the klayout module (`$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the schematics into build/netlist, compiles the model, draws the core, then runs every bench once at the typical corner in one parallel `signoff sim` (JOBS cores, 8 unless set) and prints their rows as one table (build/typical.md); it fails only where a bench cannot run, and missed rows show in the table |
| `make test` | netlists, draws the core, measures its latch-up tie distance and wide-line spacing (`make rules`), runs `signoff run` on every configuration in signoff/, then the project's own tests (`tclsh tests/run.tcl`); in the clean-clone .ci/run of the commit that capped the disabling bench's step, the spec check of signoff/ldo.toml took 3993 s on eight cores and the whole run 4178 s. The same run of the commit before it took 6298 s, with other simulations on the machine for most of its first 70 minutes, and that of the design before the trim logic 6009 s, so these times vary by a third from run to run; 8220 s before KLU was named in eight decks (Design failures, "Sign-off run over CI's time") |
| `make sim BENCH=loadstep CORNER=slow_hot` | one bench at one corner through `signoff sim` |
| `make netlist` | only the netlists |
| `make model` | compiles the Verilog-A model (model/ldo.va) with OpenVAF into build/model/ldo.osdi, which signoff/ldo.toml loads; `make`, `make sim` and `make test` build it first |
| `make control` | the control block's own testbench at six corners (about 50 s, not part of CI) |
| `make trim-logic` | the trim logic's self-checking testbench and reset test in Icarus (a few seconds; the sign-off runs it as bench trim_logic) |
| `make flow` | the trim logic through the kit's stock OpenROAD flow into build/flow, then its route violations and worst slack at the slow and fast corners (about 3 minutes on one core; the sign-off runs it as bench trim_flow) |
| `make leakage` | the dropout hold's leakage into V1 in regulation, at slow_hot and fast_hot on the schematic (benches/blocks/hold_leakage.sp, about 30 s, not part of CI) |
| `make booster` | V2's charge budget on the rising load edge (booster A's charge above its standing current, V2's travel and how much of it the edge achieved) at the five corners, on the schematic netlists (about 15 s, not part of CI); results in the V2 charge budget document |
| `make layout` | draws the core in Magic from layout/ldo_core.tcl into build/layout/ldo_core.gds |
| `make rules` | the project's own measurement of the kit's LU.b and wide-line spacing rules on the drawn core (scripts/rules.py) |
| `make picture` | redraws doc/ldo_core_layout.png from the GDS |
| `make accuracy` | the error bench with 200 mismatch samples (seed 0) at tt and fast_hot, both settings, and a summary per corner and setting (about 12 minutes on three cores, not part of CI); results in the Accuracy document |
| `make crossings` | regulation and quiescent, the control block and booster A at the crossing corners of benches/crossings.toml (about 80 s, not part of CI); results in the Crossings document |
| `make datasheet` | the datasheet's supply rejection, load and line regulation and dropout testbenches of benches/datasheet.toml (about 4 minutes on two cores, not part of CI), then doc/characteristics.rst from the sign-off run's spec/values.csv and the curves in doc/plots/ from that run's waveforms and its own; `make test` must have run first, and the plots need matplotlib |
| `make reach` | the model bench at slow_hot and tt, then the model's undershoot with entries of its card scaled as benches/reach.cases lists (about 90 s on two cores, not part of CI); results in the behavioural model document, section Reach of the undershoot row |
| `make sweep-load` | the behavioural model's load-step sweep (0 to 1, 5, 10 and 20 mA, 10 ns to 1 us edges, 0 to 100 pF, both settings) at the five corners, each with the parameters of its own model bench run, and four extracted-core transistor points at tt (about 8 minutes on three cores after the model bench, which takes about 3 minutes once, not part of CI); tables in the Sweeps of the behavioural model document, figures in build/sweeps/load.csv |
| `make sweep-line` | the model's line-step sweep (VIN steps inside 1.6 to 3.6 V with 10 us to 100 ns ramps, 0 and 20 mA) at the same corners, and three transistor points at tt (about 4 minutes, not part of CI); tables in the Sweeps of the behavioural model document, figures in build/sweeps/line.csv |

`make` and `make test` do everything on a fresh machine; `.ci/run` installs what they need and calls `make test`. It does not print the typical-corner table of a bare `make`, whose runs repeat the typical-corner runs of the sign-off and took 27 minutes in a clean-clone run. The plots of `make datasheet` need matplotlib in the `python3` on the path (`python3 -m pip install matplotlib`), which CI does not install; `PLOT_PYTHON` names another Python.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | ldo_core and ldo, hand-written SPICE composites, and ldo_model, the model's drop-in subcircuit |
| layout/ | the core's Magic Tcl script, and the GDS post-step that adds the rppd marker layer |
| model/ | the Verilog-A model of the regulator (Behavioural model), and the regulator's output at the trim tap for the trim logic's testbench |
| rtl/ | the trim logic in SystemVerilog (Trim logic) |
| flow/ | the trim logic's OpenROAD flow set-up (config.mk, constraint.sdc) and the script that runs it and reads its figures |
| benches/ | plain ngspice testbenches, one per bench of the configuration; model.tcl is the model's command testbench and benches/model its deck templates, trim_logic.tcl runs the trim logic's Icarus testbench in benches/trim_logic, sweeps.tcl runs the model's sweeps from the templates in benches/sweeps; benches/blocks holds block testbenches run by hand, crossings.toml the crossing corners, and datasheet.toml with benches/datasheet the datasheet's own testbenches |
| signoff/ | ldo.toml (cells, benches, project rows), ldo_core.toml (the drawn core: DRC, LVS, extraction, its error row and the layout fault), the locked limits files (exact copies), pending (open items) |
| scripts/ | Tcl: netlisting, the typical-corner table, the measurements that benches call after a run (loop gain, settling, the worst of named figures, dropout, gate stress), the model's parameter extraction, and the step measurements and tables of the model's sweeps; Python: the datasheet's characteristics table and curves, and the sweeps' plots |
| tests/ | tests of those measurements, of the rule measurement and of the trim logic's testbench; tests/cases holds their inputs and the scripts that write them; tests/faults the planted faults (Planted faults) |
| doc/ | datasheet with its generated characteristics table and curves (doc/plots), design review table, design failures, planted faults, V2 charge budget, control block, behavioural model and its sweeps, accuracy over mismatch, crossings of the ranges, the trim logic, a picture of the drawn core |
