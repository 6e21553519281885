# Elevon-rail

Elevon-rail is an output-capacitorless low-dropout regulator for a power-management chip on IHP SG13G2. It runs from 1.6 to 3.6 V and supplies a digital domain at 1.2 V or 1.0 V (RANGE pin) with 0 to 20 mA into 0 to 100 pF, from -40 to 125 C, with no external capacitor. The loop is a three-stage amplifier with transconductance-with-capacitances feedback compensation (TCFC), a push-pull output and slew-rate enhancement: the compensation capacitors couple an output spike onto current boosters whose gates are driven the opposite way, so they discharge or charge the pass gate during a load step and fall back to their bias once VOUT settles. Every transistor is sg13_hv, every resistor rppd and every capacitor cap_cmim.

The architecture follows "An Output-Capacitorless Low-Dropout Regulator with Slew-Rate Enhancement" (Ni et al., Micromachines 13, 2022), sections 2 and 3, moved to 3.3 V thick-oxide devices.

## Block diagram

```
            +--------+ V1  +-------------------------------+ V2   +----------------+
 VREF ----->| stage1 |---->| stage2                        |----->| output         |
 FB ------->| folded |     |  pair against replica level   |      |  pass PMOS     |--+--> VOUT
            | cascode|     |  drive A -> booster A (SA)    | VFF  |  FF NMOS       |  |
            +--------+     |  drive B -> boosters B, C (SB)|----->|  V2 pull-ups,  |  |
                ^          +--------^-------------^--------+      |  clamp, CP     |  |
                |                   |SA           |SB             +----------------+  |
                +---- Cm ----+      +---- Ct --+  +---- Cb --+                         |
                             +-----------------+-------------+-------------------------+
 IBIAS --> [ bias: mirrors, cascode line, BVI ]         ldo_core = bias, stage1, stage2, Cm, Ct, Cb
 EN, RANGE --> [ control: VL..VIN logic, bias valid, PUB, SEL12, SEL10, VL, VF ]
 VOUT --> [ divider: 12 x 20 kOhm rppd, tap 5 (1.2 V) or 6 (1.0 V) ] --> FB
```

| block | form | contents |
|---|---|---|
| bias | xschem | IBIAS pin diode (the NMOS bias line), PMOS line, NMOS cascode line, replica for the degenerated sinks, bias-valid current |
| stage1 | xschem | PMOS pair of four 10u/2u units a side with its n-well on the common source, degenerated folding sinks with NMOS cascodes, degenerated PMOS mirror load |
| stage2 | xschem | NMOS pair against a replica level, x10 mirror into V2, drives A and B, boosters A, B and C with their source biases, a release path that pulls V2 and VFF up on a VOUT rise, and a supply-slope sink on drive A's gate |
| output | xschem | 3.5 mm pass PMOS, feed-forward NMOS, V2 pull-ups, V2 floor clamp, CP (12 pF V2 to VOUT, two units), CF and CU, the disabled pull-down onto a follower near VL |
| divider | xschem | twelve matched rppd units of 2 x 154 um, NMOS tap switches into FB |
| control | xschem | floor rail VL, VF, EN and RANGE entry, bias-valid detector, pull-up gate PUB |
| ldo_core | SPICE (spice/ldo_core.spice), drawn in Magic (layout/ldo_core.tcl) | bias, stage1, stage2, Cm, Ct, Cb, each capacitor two MIM units |
| ldo | SPICE (spice/ldo.spice) | ldo_core, output, divider, control |

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VIN | supply | 1.6 to 3.6 V | input and supply of every block |
| VSS | supply | 0 V | ground and substrate |
| VREF | input | 0.5 V | reference, through the source's own 10 kOhm |
| IBIAS | input | 2 uA into the pin | bias current |
| EN | input | 0 or VIN | high enables; low holds the pass device off and pulls VOUT down onto a follower about one threshold above VL (0.1 to 0.15 V at 1.6 V and 0.7 to 0.9 V at 3.3 to 3.6 V in the startup bench, whose absent bias asserts the same pull-down), so that the pass device never holds more than 3.3 V from gate to drain; a load drawn while disabled must not pull VOUT below VIN - 3.3 V |
| RANGE | input | 0 or VIN | high selects 1.2 V, low selects 1.0 V |
| VOUT | output | 1.2 or 1.0 V | 0 to 20 mA, 0 to 100 pF |

The bias stays on while EN is low, so the supply current when disabled is the quiescent current.

## Results

Every figure below comes from one `signoff run signoff/ldo.toml` on this tree (the run that `make test` makes). Each row ran with the extracted core: bias, stage1, stage2, Cm, Ct and Cb come from Magic's extraction of the drawn core (wiring capacitance, no wire resistance), while the output block, the divider and the control block are schematic netlists with their estimated wire loads. signoff's own tables call such runs "on the schematic" because some cells are not drawn. Each figure is the worst over the four locked corners (tt: 3.3 V, 27 C; slow_hot: ss, 1.6 V, 125 C; slow_cold: ss, 1.6 V, -40 C; fast_cold: ff, 3.6 V, -40 C), the project's own fast_hot corner (ff, 1.6 V, 125 C) and both settings, unless the row names fewer. Rows that are not met stand in `signoff/pending` with their best figures and the attempts made. The model rows are figures of the Verilog-A model (Behavioural model), whose parameters the model bench takes from block runs at each corner, and the model's own undershoot, settling and phase margin are stretch rows that gate nothing.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| regulation at the typical corner | at most 15 mV | 1.88 mV | tt, 1.2 V | met |
| regulation, 0, 1 and 20 mA | at most 15 mV | 2.18 mV | slow_cold, 1.2 V | met |
| untrimmed error at 1 mA, mean and 3 sigma of 30 samples | within 15 mV | 12.4 mV | slow_hot, 1.2 V | met |
| the same at fast_hot (project row) | within 15 mV | -12.9 mV | fast_hot, 1.2 V | met |
| phase margin, 0 to 20 mA, 0 to 100 pF, worst of two probes | at least 45 deg | 48.4 deg | slow_cold, 1 mA, 100 pF, 1.0 V | met |
| start-up from a 10 us VIN ramp | at most 50 us | 9.0 us | slow_cold, 1.2 V | met |
| start-up from EN | at most 50 us | 21.9 us | slow_cold, 1.2 V | met |
| undershoot, 0 to 20 mA in 100 ns, 100 pF | at most 150 mV | 282 mV (167 mV at tt) | slow_hot, 1.2 V | not met |
| settling to 12 mV after each edge | at most 3 us | 7.1 us (4.5 us at tt) | slow_hot, 1.2 V | not met |
| dropout at 20 mA, slow_hot | at most 250 mV | 152 mV | slow_hot, 1.2 V | met |
| quiescent current at no load, tt | at most 100 uA | 92.6 uA | tt, 1.2 V | met |
| PSR at 1 kHz and 20 mA (stretch) | at least 45 dB | 43.4 dB (54.8 dB at best) | slow_hot, 1.2 V | not met |
| undershoot reduction by the boosters (stretch) | at least 30 % | 42.4 % | slow_hot, 1.2 V | met |
| model against transistors, undershoot at tt | at most 20 % | 11.1 % (148.6 mV against 167.2 mV) | tt, 1.2 V | met |
| model's undershoot (stretch, model) | at most 150 mV | 267 mV (124 mV at best) | slow_hot, 1.2 V | not met |
| model's settling (stretch, model) | at most 3 us | 12.4 us (3.3 us at best) | fast_hot, 1.2 V | not met |
| model's phase margin at 1 mA and 100 pF (stretch, model) | at least 45 deg | 59.9 deg | fast_cold | met |
| overshoot after the 20 to 0 mA release (project row) | at most 150 mV | 221 mV (148 mV at fast_cold) | slow_hot, 1.0 V | not met |
| VOUT during a 10 us VIN ramp to the other end of the range and back (project row) | within 60 mV | 144 mV | slow_hot, no load, 1.2 V | not met |
| VOUT with IBIAS absent or 20 us late (project row) | at most 100 mV | 887 mV (106 mV at slow_cold) | fast_cold | not met |
| gate stress over a ramp, EN, RANGE and load step (project row) | at most 3.3 V | 3.25 V | fast_cold | met |
| VOUT at the AC benches' operating points (project rows) | within 15 mV | -1.90 mV | fast_cold, 20 mA | met |

The drawn core (`signoff run signoff/ldo_core.toml`) passes DRC, LVS and extraction, its own error row (within 15 mV, 30 samples at tt) and its layout fault, and ends SIGNOFF PASS. It measures 238,870 um2. `make accuracy` (200 samples at tt and fast_hot, extracted core) gives a worst bound of -10.9 mV at fast_hot and 1.2 V (Accuracy, section Results). Three attempts at the PSR stretch row, made by hand on a copy of the schematic netlist of the psr bench at slow_hot (CF removed, stage 2's mirror and stage 1's load at twice their length), each moved it by less than 0.1 dB: at 1.6 V and 20 mA the pass device works close to triode and the loop's unity crossing falls to about 100 kHz, which leaves little loop gain at 1 kHz.

## Release status

`signoff run signoff/ldo_core.toml --release` ends SIGNOFF PASS. `signoff run signoff/ldo.toml --release` ends SIGNOFF FAIL, with the same figures as the table above. Five rows are unmet:

- overshoot, line_transient and bias_absent are the project's own rows. Each names the records of three attempts as out of reach (doc/attempts), so the release accepts them as unmet and prints them.
- undershoot and settling are rows of the specification's locked limits. The project's configuration cannot mark a locked row out of reach, so the release fails on them. Their attempts are recorded beside the others, and the model's reach analysis (`make reach`, Behavioural model, section Reach of the undershoot row) finds no drive gain or booster size that meets the undershoot row at slow_hot, where VIN = 1.6 V bounds booster A's gate swing.

Each unmet row stands in `signoff/pending` with its best figure and its attempts.

![drawn core](doc/ldo_core_layout.png)

## Use

The project needs the `signoff` command of this machine, ngspice 45, OpenVAF, xschem, Magic, Tcl 8.6, a Python with the klayout module (`$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the schematics into build/netlist and runs every bench once at the typical corner, then prints their rows as one table (build/typical.md); it fails only where a bench cannot run, and missed rows show in the table |
| `make test` | netlists, draws the core, measures its latch-up tie distance and wide-line spacing (`make rules`), runs `signoff run` on every configuration in signoff/, then the project's own tests (`tclsh tests/run.tcl`) |
| `make sim BENCH=loadstep CORNER=slow_hot` | one bench at one corner through `signoff sim` |
| `make netlist` | only the netlists |
| `make model` | compiles the Verilog-A model (model/ldo.va) with OpenVAF into build/model/ldo.osdi, which signoff/ldo.toml loads; `make`, `make sim` and `make test` build it first |
| `make control` | the control block's own testbench at six corners (about 30 s, not part of CI) |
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

`make` and `make test` do everything on a fresh machine; `.ci/run` installs what they need and calls `make test`. The plots of `make datasheet` need matplotlib in the `python3` on the path (`python3 -m pip install matplotlib`), which CI does not install; `PLOT_PYTHON` names another Python.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one block a file, hand-written |
| spice/ | ldo_core and ldo, hand-written SPICE composites, and ldo_model, the model's drop-in subcircuit |
| layout/ | the core's Magic Tcl script, and the GDS post-step that adds the rppd marker layer |
| model/ | the Verilog-A model of the regulator (Behavioural model) |
| benches/ | plain ngspice testbenches, one per bench of the configuration; model.tcl is the model's command testbench and benches/model its deck templates, sweeps.tcl runs the model's sweeps from the templates in benches/sweeps; benches/blocks holds block testbenches run by hand, crossings.toml the crossing corners, and datasheet.toml with benches/datasheet the datasheet's own testbenches |
| signoff/ | ldo.toml (cells, benches, project rows), ldo_core.toml (the drawn core: DRC, LVS, extraction, its error row and the layout fault), the locked limits files (exact copies), pending (open items) |
| scripts/ | Tcl: netlisting, the typical-corner table, the measurements that benches call after a run (loop gain, settling, the worst of named figures, dropout, gate stress), the model's parameter extraction, and the step measurements and tables of the model's sweeps; Python: the datasheet's characteristics table and curves, and the sweeps' plots |
| tests/ | tests of those measurements and of the rule measurement; tests/cases holds their inputs and the scripts that write them; tests/faults the planted faults (Planted faults) |
| doc/ | datasheet with its generated characteristics table and curves (doc/plots), design review table, design failures, planted faults, V2 charge budget, control block, behavioural model and its sweeps, accuracy over mismatch, crossings of the ranges, a picture of the drawn core |
