PYTHON ?= python3
DESIGN := design/negpump.json
CELLS := negpump_core
SOURCES := $(wildcard kulpumpsizer/*.py kulpumpsizer/layout/*.py)

SETUP := build/setup.stamp
NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layouts cells test pytest signoff study clean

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

# core alone from VNEG at 0 V at ff, -40 C, 1.95 V, with full and reduced drive
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
study: cells/negpump_core.spice benches/study/core_startup.sp
	mkdir -p build/study
	for drive in 1.95 1.2; do \
		sed -e "s|@MODELS@|$(MODELS)|" -e "s|@ROOT@|$(CURDIR)|" -e "s|^.param drive = .*|.param drive = $$drive|" \
			benches/study/core_startup.sp > build/study/core_startup_$$drive.sp; \
		(cd build/study && ngspice -b core_startup_$$drive.sp > core_startup_$$drive.out 2>&1); \
		test "$$(grep -c '_v *=' build/study/core_startup_$$drive.out)" -eq 6 || exit 1; \
		echo "drive = $$drive V"; grep '_v *=' build/study/core_startup_$$drive.out; \
	done

clean:
	rm -rf build
