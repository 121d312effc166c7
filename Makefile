PYTHON ?= python3
DESIGN := design/negpump.json
CELLS := negpump_core
SOURCES := $(wildcard kulpumpsizer/*.py kulpumpsizer/layout/*.py)

SETUP := build/setup.stamp
NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layouts cells test pytest signoff clean

all: netlists layouts

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

# python packages the tool imports
$(SETUP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
		numpy scipy pandas matplotlib pytest klayout
	mkdir -p build && touch $@

$(NETLISTS) &: $(DESIGN) $(SOURCES) $(SETUP)
	$(PYTHON) -m kulpumpsizer netlist --design $(DESIGN) --out build/cells

$(LAYOUTS) &: $(DESIGN) $(SOURCES) $(SETUP)
	$(PYTHON) -m kulpumpsizer layout --design $(DESIGN) --out build/gds

# refresh the committed netlists from the design
cells: $(NETLISTS)
	cp $(NETLISTS) cells/

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/negpump.toml

clean:
	rm -rf build
