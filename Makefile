PYTHON ?= python3
DESIGN := design/negpump.json
GATES := phases_inverter phases_nand phases_nor phases_register phases_limited_inverter phases_and_or_invert
CELLS := negpump_core negpump_osc negpump_phases $(GATES)
SOURCES := $(wildcard kulpumpsizer/*.py kulpumpsizer/layout/*.py)

SETUP := build/setup.stamp
NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := build/extracted/negpump_core.spice
EXTRACTED_OSC := build/extracted/negpump_osc.spice

.PHONY: all netlists layouts cells test pytest signoff study wiring sized plots crossings overhead clean

LIMITS := signoff/negpump.limits.toml
DEVICES := build/design/devices.csv
SIZED := build/design/negpump.json

all: netlists layouts $(DEVICES) $(SIZED)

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

# device table from single-device runs at every corner, and the sizes chosen from it; both are
# committed in design/ and compared with these by signoff's rebuilt check
$(DEVICES): $(LIMITS) $(DESIGN) tests/cases/negpump_core_wiring.spice tests/cases/negpump_osc_wiring.spice design/overhead.csv kulpumpsizer/characterise.py kulpumpsizer/devices.py kulpumpsizer/oscillator.py $(SETUP)
	$(PYTHON) -m kulpumpsizer characterise --out $@

# supply current of the oscillator and phase generator per unit, from variants drawn at two
# plate widths and two resistor lengths and extracted; 17 minutes with seven runs at once on 8 cores, outside CI
overhead: $(SETUP)
	$(PYTHON) -m kulpumpsizer overhead --out design/overhead.csv

$(SIZED): $(LIMITS) design/devices.csv $(SOURCES) $(SETUP)
	$(PYTHON) -m kulpumpsizer size --out $@

# refresh the committed device table and design from fresh ones
sized: $(DEVICES) $(SIZED)
	cp $(DEVICES) design/devices.csv
	cp $(SIZED) design/negpump.json

# the oscillator at the crossings of the ranges, outside CI, with a device table of those corners
crossings: $(LAYOUTS) $(SETUP)
	$(PYTHON) -m kulpumpsizer characterise --limits signoff/crossings.toml --out build/crossings/devices.csv
	signoff sim signoff/crossings.toml osc

# the manual's plot of efficiency against clock, committed
plots: doc/model_efficiency.png
doc/model_efficiency.png: design/negpump.json design/devices.csv $(SOURCES) $(SETUP)
	$(PYTHON) -m kulpumpsizer plot --out $@

# refresh the committed netlists from the design
cells: $(NETLISTS)
	cp $(NETLISTS) cells/

test: pytest signoff

pytest: all $(EXTRACTED) $(EXTRACTED_OSC)
	$(PYTHON) -m pytest -q tests

# wiring capacitors of the extracted cells, the excerpts that the tests and the device table read
wiring: $(EXTRACTED) $(EXTRACTED_OSC)
	for netlist in $^; do \
		name=$$(basename $$netlist .spice); \
		{ echo "* wiring capacitors of $$name, written by make wiring from $$netlist"; \
			grep -E '^(\.subckt|C|\.ends)' $$netlist; } > tests/cases/$${name}_wiring.spice; \
	done

signoff: all
	signoff run signoff/negpump.toml

# studies of the core alone with ideal phases, one folder a run
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# one study a line: its deck, then settings of .param lines, of the .lib section (lib) and of .temp (temp)
STUDY_startup_full := core_startup drive=1.95
STUDY_startup_reduced := core_startup drive=1.2
STUDY_disable_held_p3 := core_disable idle=0 phase=3
STUDY_disable_held_p4 := core_disable idle=0 phase=4
STUDY_disable_high_p3 := core_disable idle=1 phase=3
STUDY_disable_high_p4 := core_disable idle=1 phase=4
STUDY_ramp_10u_off_low := core_vdd_ramp ramp=10u en=0 idle=0
STUDY_ramp_10u_off_high := core_vdd_ramp ramp=10u en=0 idle=1
STUDY_ramp_10u_on := core_vdd_ramp ramp=10u en=1
STUDY_ramp_1u_off_low := core_vdd_ramp ramp=1u en=0 idle=0
STUDY_ramp_1u_off_high := core_vdd_ramp ramp=1u en=0 idle=1
STUDY_ramp_1u_on := core_vdd_ramp ramp=1u en=1
STUDY_soft_ss_cold_full := core_soft_start mode=0
STUDY_soft_ss_cold_tracking := core_soft_start mode=1
STUDY_soft_ss_cold_ramp := core_soft_start mode=2
STUDY_soft_ff_cold_full := core_soft_start lib=ff vdd=1.95 mode=0
STUDY_soft_ff_cold_tracking := core_soft_start lib=ff vdd=1.95 mode=1
STUDY_soft_ff_cold_ramp := core_soft_start lib=ff vdd=1.95 mode=2
STUDY_soft_ss_cold_plates := core_soft_start mode=1 gates=0
STUDY_soft_ff_cold_plates := core_soft_start lib=ff vdd=1.95 mode=1 gates=0
STUDY_soft_ff_cold_offset := core_soft_start lib=ff vdd=1.95 mode=1 offset=0.5
STUDY_short_ff_cold_rest := core_short start=0 mode=0
STUDY_short_ff_cold_charged := core_short start=1 mode=0
STUDY_short_ff_cold_charged_soft := core_short start=1 mode=1
STUDY_short_ff_cold_rest_soft := core_short start=0 mode=1
STUDY_short_ff_cold_charged_plates := core_short start=1 mode=1 gates=0
STUDY_short_ff_cold_rest_plates := core_short start=0 mode=1 gates=0
STUDY_short_ff_hot_charged_plates := core_short temp=125 start=1 mode=1 gates=0
STUDY_short_ff_hot_rest_plates := core_short temp=125 start=0 mode=1 gates=0
STUDY_short_ff_hot_rest := core_short temp=125 start=0 mode=0
STUDY_short_ff_hot_charged := core_short temp=125 start=1 mode=0
STUDY_short_ff_hot_charged_soft := core_short temp=125 start=1 mode=1
STUDY_short_ff_hot_rest_soft := core_short temp=125 start=0 mode=1
STUDY_short_ff_cold_charged_fall := core_short start=1 mode=3
STUDY_short_ff_cold_rest_fall := core_short start=0 mode=3
STUDY_short_ff_hot_charged_fall := core_short temp=125 start=1 mode=3
STUDY_short_ff_hot_rest_fall := core_short temp=125 start=0 mode=3
STUDY_idle_start_ff_cold_rise := core_idle_start lib=ff vdd=1.95 law=1
STUDY_idle_start_ff_cold_abs := core_idle_start lib=ff vdd=1.95 law=2
STUDY_idle_start_tt := core_idle_start lib=tt vdd=1.8 temp=27 law=3
STUDY_idle_start_ss_cold := core_idle_start law=3
STUDY_idle_start_ss_hot := core_idle_start temp=125 law=3
STUDY_idle_start_ff_cold := core_idle_start lib=ff vdd=1.95 law=3
STUDY_idle_start_ff_hot := core_idle_start lib=ff vdd=1.95 temp=125 law=3
STUDY_reenable_ff_cold_full := core_reenable law=0 wait=35
STUDY_reenable_ff_cold_rise := core_reenable law=1 wait=35
STUDY_reenable_ff_cold_fall := core_reenable law=3 wait=35
STUDY_reenable_ff_cold_fall_charged := core_reenable law=3 wait=2
STUDY_reenable_ff_cold_fall_charged_offset02 := core_reenable law=3 wait=2 offset=0.2
STUDY_reenable_ff_hot_fall := core_reenable temp=125 law=3 wait=35
STUDY_ramp_ss_cold_10u_off_low := core_vdd_ramp lib=ss vdd=1.62 ramp=10u en=0 idle=0
STUDY_ramp_ff_hot_10u_off_low := core_vdd_ramp temp=125 ramp=10u en=0 idle=0
STUDY_disable_current_ff_cold := core_disable temp=-40 idle=1 phase=4 rload=1g load=10u
STUDY_idle_start_ff_cold_offset04 := core_idle_start lib=ff vdd=1.95 law=3 offset=0.4
STUDY_idle_start_ss_cold_offset01 := core_idle_start law=3 offset=0.1 stop=30u
STUDY_idle_start_ss_cold_1nf := core_idle_start law=3 cload=1.04n stop=80u
STUDY_idle_start_ss_cold_2mhz_20ua := core_idle_start law=3 period=500n load=20u stop=20u
STUDY_short_ff_cold_charged_lag500n := core_short start=1 mode=3 lag=500n
STUDY_short_ff_cold_charged_lag60n := core_short start=1 mode=3 lag=60n

# plate and shifter drivers on the extracted core, or on another netlist given as DRIVERS_CORE
DRIVERS_CORE ?= $(EXTRACTED)
DRIVERS_tt := core_drivers
DRIVERS_ff_hot := core_drivers lib=ff temp=125 vdd=1.95 period=222n iload=0
# the sized core at ss_cold and 2 MHz, with its output capacitor of 28 units at the low MIM setting
# settle is 24 because at 20 the window's end rounds past the last time point and vneg_to_v is lost
DRIVERS_ss_cold := core_drivers lib=ss temp=-40 vdd=1.62 period=500n iload=10u cout=45.03p settle=24 periods=12
# each netlist writes its own folder, so runs before and after a layout change are kept side by side
DRIVERS_TAG ?= $(if $(filter $(EXTRACTED),$(DRIVERS_CORE)),extracted,$(if $(filter cells/negpump_core.spice,$(DRIVERS_CORE)),schematic,$(basename $(notdir $(DRIVERS_CORE)))))

STUDIES := $(sort $(patsubst STUDY_%,%,$(filter STUDY_%,$(.VARIABLES)))) startup_extracted drivers_tt drivers_ff_hot drivers_ss_cold

setting_key = $(word 1,$(subst =, ,$(1)))
setting_value = $(word 2,$(subst =, ,$(1)))
line = $(if $(filter lib,$(call setting_key,$(1))),\.lib .* $(call setting_value,$(1)),$(if $(filter temp,$(call setting_key,$(1))),\.temp $(call setting_value,$(1)),\.param $(call setting_key,$(1)) = $(call setting_value,$(1))))
edit = $(if $(filter lib,$(call setting_key,$(1))),s|^\.lib \(.*\) [a-z]*$$|.lib \1 $(call setting_value,$(1))|,$(if $(filter temp,$(call setting_key,$(1))),s|^\.temp .*|.temp $(call setting_value,$(1))|,s|^\.param $(call setting_key,$(1)) = .*|.param $(call setting_key,$(1)) = $(call setting_value,$(1))|))

# run name, deck, settings, core netlist; every setting must land and every measurement must print
define study_run
	mkdir -p build/study/$(1)
	sed -e "s|@ROOT@/cells/negpump_core.spice|$(abspath $(or $(4),cells/negpump_core.spice))|" \
		-e "s|@MODELS@|$(MODELS)|" -e "s|@ROOT@|$(CURDIR)|" \
		$(foreach setting,$(3),-e "$(call edit,$(setting))") \
		benches/study/$(2).sp > build/study/$(1)/$(2).sp
	$(foreach setting,$(3),grep -q "^$(call line,$(setting))$$" build/study/$(1)/$(2).sp &&) true
	cd build/study/$(1) && ngspice -b $(2).sp > $(2).out 2>&1
	test "$$(grep -c '^ *meas ' benches/study/$(2).sp)" -eq "$$(grep -Ec '^[a-z0-9_]+ *= ' build/study/$(1)/$(2).out)"
	@echo "$(1):"; grep -E '^[a-z0-9_]+ *= ' build/study/$(1)/$(2).out
endef

.SECONDEXPANSION:
study: $(STUDIES:%=study-%)

study-startup_extracted: $(EXTRACTED) benches/study/core_startup.sp
	$(call study_run,startup_extracted,core_startup,drive=1.95,$(EXTRACTED))

study-drivers_tt study-drivers_ff_hot study-drivers_ss_cold: study-drivers_%: $(DRIVERS_CORE) benches/study/core_drivers.sp
	$(call study_run,drivers_$*_$(DRIVERS_TAG),core_drivers,$(wordlist 2,99,$(DRIVERS_$*)),$(DRIVERS_CORE))

study-%: cells/negpump_core.spice benches/study/$$(word 1,$$(STUDY_$$*)).sp
	$(if $(STUDY_$*),,$(error no study named $*))
	$(call study_run,$*,$(word 1,$(STUDY_$*)),$(wordlist 2,99,$(STUDY_$*)))

# ideal-switch runs of the branch model, written with their parameters to the cases that tests/test_branch.py reads
BRANCH_FREQS := 500k 3.5meg 20meg
BRANCH_RUNS := $(BRANCH_FREQS:%=branch-ideal-%)
.PHONY: branch-ideal $(BRANCH_RUNS)

branch-ideal: $(BRANCH_RUNS)
	{ echo "# written by make branch-ideal from benches/study/branch_ideal.sp, one run a row"; \
		echo "vdd,load,cap,cout,r_charge,r_transfer,dead,freq,peak,mean,ripple"; \
		for freq in $(BRANCH_FREQS); do \
			awk '/^parameters /{row = $$2} /^(peak|mean|ripple) /{value[$$1] = $$3} \
				END{print row "," value["peak"] "," value["mean"] "," value["ripple"]}' \
				build/study/branch_ideal_$$freq/branch_ideal.out; \
		done; } > tests/cases/branch_ideal.csv

$(BRANCH_RUNS): branch-ideal-%: benches/study/branch_ideal.sp
	$(call study_run,branch_ideal_$*,branch_ideal,freq=$*)

$(EXTRACTED): $(LAYOUTS) cells/negpump_core.spice
	signoff extract signoff/negpump.toml negpump_core

$(EXTRACTED_OSC): $(LAYOUTS) cells/negpump_osc.spice
	signoff extract signoff/negpump.toml negpump_osc

clean:
	rm -rf build
