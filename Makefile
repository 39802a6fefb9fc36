# estack build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
DESIGN := powering8m
BLOCKS := stack stack_drive share_down share_up level3_na level3_pb share_drive storage \
	classd_stack core classd shift_low shift_low_wide shift_mid shift_high shift_high_wide
CELLS := $(DESIGN) $(BLOCKS:%=$(DESIGN)_%)
DRAWN := $(DESIGN)_stack
VIEWS := $(wildcard designs/$(DESIGN)/*.sch designs/$(DESIGN)/*.sym)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all setup schematics netlist gds check-rings test signoff clean

all: setup netlist gds

# install what the build and the tests use
setup: build/setup.done

build/setup.done: pyproject.toml .ci/setup
	.ci/setup
	@mkdir -p build && touch $@

# rewrite the schematics and the pulse bench from the sizing (make schematics DESIGN=NAME)
schematics:
	$(PYTHON) -m estack.cli schematics $(DESIGN)

# netlist every cell of one design (make netlist DESIGN=NAME)
netlist: $(NETLISTS)

# Name the command that writes a missing view, because make alone only says it has no rule.
# The views are precious, so that make never deletes one as an intermediate file.
.PRECIOUS: designs/$(DESIGN)/%.sch
designs/$(DESIGN)/%.sch:
	@echo "$@ is missing, run estack schematics $(DESIGN) first"; exit 1

build/netlist/%.spice: designs/$(DESIGN)/%.sch $(VIEWS)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/designs/$(DESIGN) \
		xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

gds: $(LAYOUTS)

build/gds/$(DESIGN)_stack.gds: designs/$(DESIGN)/sizing.json $(wildcard estack/layout/*.py) estack/sizing.py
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
