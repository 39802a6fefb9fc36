# estack build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
DESIGN := powering8m
CELLS := $(DESIGN)_stack

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all setup netlist gds check-rings test signoff clean

all: setup netlist gds

# install what the build and the tests use
setup: build/setup.done

build/setup.done: pyproject.toml .ci/setup
	.ci/setup
	@mkdir -p build && touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: designs/$(DESIGN)/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

gds: $(LAYOUTS)

build/gds/$(DESIGN)_stack.gds: designs/$(DESIGN)/stack.toml $(wildcard estack/layout/*.py) estack/sizes.py
	$(PYTHON) -m estack.cli draw $(DESIGN)

check-rings: $(LAYOUTS)
	$(PYTHON) -m estack.layout.rings $(LAYOUTS)

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) check-rings

signoff: all
	signoff run signoff/$(DESIGN).toml

clean:
	rm -rf build
