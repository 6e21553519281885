CONFIG := signoff/ldo.toml
BENCH ?= regulation
CORNER ?= tt
SCHEMATICS := $(wildcard xschem/*.sch)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
SAMPLES ?= 200
SEED ?= 0
CROSSINGS := benches/crossings.toml
DATASHEET := benches/datasheet.toml
PLOT_PYTHON ?= python3
EXTREMES := tt,slow_hot,slow_cold,fast_cold,fast_hot
SWEEPS := build/sweeps

.PHONY: all netlist model sim test control booster leakage accuracy crossings datasheet reach layout rules picture sweep-load sweep-line trim-logic flow

all: netlist model layout
	tclsh scripts/typical.tcl $(CONFIG)

netlist: $(SCHEMATICS)
	tclsh scripts/netlist.tcl

model: build/model/ldo.osdi

build/model/ldo.osdi: model/ldo.va
	mkdir -p build/model
	openvaf $< -o $@

sim: netlist model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: netlist model rules
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done
	tclsh tests/run.tcl

control:
	tclsh benches/blocks/control.tcl

trim-logic:
	tclsh benches/trim_logic.tcl

flow:
	tclsh flow/run.tcl

booster: netlist
	tclsh benches/blocks/booster.tcl

# the dropout hold's leakage into V1 in regulation, on the schematic at the hot corners
leakage: netlist
	signoff sim $(CROSSINGS) hold_leakage --corner slow_hot,fast_hot --schematic --out build/leakage

# seed 0 is the draw that make test takes, so its 30 samples are the first 30 here
accuracy: netlist
	status=0; \
	signoff sim $(CONFIG) error --corner tt,fast_hot --samples $(SAMPLES) --seed $(SEED) -j 3 \
	    --out build/accuracy || status=1; \
	tclsh scripts/accuracy.tcl build/accuracy/spec/error $(SAMPLES) || status=1; \
	exit $$status

crossings: netlist
	status=0; \
	signoff sim $(CROSSINGS) regulation quiescent --corner $$(tclsh scripts/corners.tcl $(CROSSINGS)) \
	    -j 3 --out build/crossings/regulator || status=1; \
	tclsh benches/blocks/control.tcl $(CROSSINGS) || status=1; \
	tclsh benches/blocks/booster.tcl $(CROSSINGS) || status=1; \
	exit $$status

# the sign-off run of make test gives the table, the load step, the loop gain and the start-up
datasheet: netlist layout
	status=0; \
	signoff sim $(DATASHEET) psr_sweep load_regulation --corner $(EXTREMES) --at vset=1.2 \
	    -j 2 --out build/datasheet/supply || status=1; \
	signoff sim $(DATASHEET) line_regulation --corner $(EXTREMES) --at vset=1.2 --at iload=0,0.02 \
	    -j 2 --out build/datasheet/line || status=1; \
	signoff sim $(DATASHEET) dropout_load --corner tt,slow_hot --at vset=1.2 \
	    --at iload=0.001,0.005,0.01,0.015,0.02 -j 2 --out build/datasheet/dropout || status=1; \
	if [ $$status = 0 ]; then \
	    $(PLOT_PYTHON) scripts/curves.py $(CONFIG) build/signoff/ldo/spec build/datasheet doc/plots || status=1; \
	else \
	    echo "error: a datasheet testbench failed, so the curves are not redrawn" >&2; \
	fi; \
	python3 scripts/datasheet.py characteristics $(CONFIG) build/signoff/ldo/spec/values.csv \
	    signoff/pending doc/characteristics.rst 'signoff run $(CONFIG)' || status=1; \
	exit $$status

# the model's undershoot with its card scaled, at the corners that bound the row
REACH_CORNERS := slow_hot,tt
reach: netlist model
	signoff sim $(CONFIG) model --corner $(REACH_CORNERS) -j 2 --out build/reach
	rm -f build/reach/table.txt
	for corner in $$(echo $(REACH_CORNERS) | tr , ' '); do \
	    grep -v '^#' benches/reach.cases | while read -r case changes; do \
	        figure=$$(tclsh benches/reach.tcl build/reach/spec/model/$$corner $$case $$changes) || exit 1; \
	        printf '%-10s %-24s %-28s %s\n' $$corner $$case "$$changes" "$$figure" >> build/reach/table.txt; \
	    done || exit 1; \
	done
	cat build/reach/table.txt

# The model bench gives the sweeps their parameters. It runs two simulations at a time itself, so
# one corner at a time keeps the sweeps at two ngspice runs. A failed bench leaves no stamp, and
# the sweeps then mark its corners failed.
$(SWEEPS)/model.done: model/ldo.va benches/model.tcl $(wildcard benches/model/*.sp) scripts/extract.tcl \
        $(CONFIG) signoff/ldo.limits.toml $(wildcard spice/*.spice) $(SCHEMATICS) build/layout/ldo_core.gds
	rm -f $@
	signoff sim $(CONFIG) model --corner $(EXTREMES) --out $(SWEEPS)/model -j 1 && touch $@ \
	    || echo "error: the model bench failed" >&2

sweep-load sweep-line: sweep-%: netlist model layout $(SWEEPS)/model.done
	status=0; \
	test -f $(SWEEPS)/model.done || status=1; \
	tclsh benches/sweeps.tcl $* $(SWEEPS)/model/spec/model $(SWEEPS) --corners $(EXTREMES) || status=1; \
	tclsh scripts/sweep_tables.tcl $* $(SWEEPS)/$*.csv doc/sweep_$*.rst 'make sweep-$*' || status=1; \
	$(PLOT_PYTHON) scripts/sweep_plots.py $* $(SWEEPS)/$*.csv doc/plots/sweep_$*.png || status=1; \
	exit $$status

layout: build/layout/ldo_core.gds

# magic reads no stdin, so a script error ends the run instead of waiting at a prompt
build/layout/ldo_core.gds: layout/ldo_core.tcl layout/extblock.py
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ldo_core.tcl \
	    < /dev/null > magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

rules: layout
	$(PYTHON_EXE) scripts/rules.py build/layout/ldo_core.gds ldo_core

picture: doc/ldo_core_layout.png

doc/ldo_core_layout.png: build/layout/ldo_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900
