PYTHON ?= python3
DESIGN := design/negpump.json
CELLS := negpump_core
SOURCES := $(wildcard kulpumpsizer/*.py kulpumpsizer/layout/*.py)

SETUP := build/setup.stamp
NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layouts cells test pytest signoff study $(STUDIES:%=study-%) clean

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

# studies of the core alone with ideal phases, one folder a run
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
EXTRACTED := build/extracted/negpump_core.spice

# run name, deck, .param overrides, core netlist
define study_run
	mkdir -p build/study/$(1)
	sed -e "s|@ROOT@/cells/negpump_core.spice|$(CURDIR)/$(or $(4),cells/negpump_core.spice)|" \
		-e "s|@MODELS@|$(MODELS)|" -e "s|@ROOT@|$(CURDIR)|" \
		$(foreach setting,$(3),-e "s|^\.param $(word 1,$(subst =, ,$(setting))) = .*|.param $(subst =, = ,$(setting))|") \
		benches/study/$(2).sp > build/study/$(1)/$(2).sp
	cd build/study/$(1) && ngspice -b $(2).sp > $(2).out 2>&1
	test "$$(grep -c '^meas ' benches/study/$(2).sp)" -eq "$$(grep -c '_v *= ' build/study/$(1)/$(2).out)"
	@echo "$(1):"; grep '_v *= ' build/study/$(1)/$(2).out
endef

STUDIES := startup_full startup_reduced startup_extracted

study: $(STUDIES:%=study-%)

study-startup_full: cells/negpump_core.spice
	$(call study_run,startup_full,core_startup,drive=1.95)

study-startup_reduced: cells/negpump_core.spice
	$(call study_run,startup_reduced,core_startup,drive=1.2)

study-startup_extracted: $(EXTRACTED)
	$(call study_run,startup_extracted,core_startup,drive=1.95,$(EXTRACTED))

$(EXTRACTED): $(LAYOUTS) cells/negpump_core.spice
	signoff extract signoff/negpump.toml negpump_core

clean:
	rm -rf build
