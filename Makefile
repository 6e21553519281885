CONFIG := signoff/ldo.toml
BENCH ?= regulation
CORNER ?= tt
SCHEMATICS := $(wildcard xschem/*.sch)

.PHONY: all netlist sim test control booster

all: netlist
	tclsh scripts/typical.tcl $(CONFIG)

netlist: $(SCHEMATICS)
	tclsh scripts/netlist.tcl

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: netlist
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done
	tclsh tests/run.tcl

control:
	tclsh benches/blocks/control.tcl

booster: netlist
	tclsh benches/blocks/booster.tcl
