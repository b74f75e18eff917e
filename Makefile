SHELL := /bin/bash
CORNER ?= tt
TEMP ?=
VDD ?=
PYTHON ?= python3
BUILD ?= build
ISPEC_CORNERS = tt ss ff
PDK_ROOT ?= /opt/pdk
SOURCE ?= .
RUNS ?= build/signoff/telota
# The kit's PCell library writes a module to the temporary folder under a fixed name and
# removes it after loading, so two checkouts drawing at once (the sign-off builds each planted
# fault's copy side by side) race for that file. Each checkout gets its own folder.
KLAYOUT = mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BENCHES = supply olgain loop_dm loop_cm noise thd closed mismatch startup reset
CONFIGS = $(wildcard signoff/*.toml)
CONFIG_NAMES = $(basename $(notdir $(filter-out %.limits.toml,$(CONFIGS))))
CONFIG_TESTS = $(addprefix test-,$(CONFIG_NAMES))
PYTEST_JOBS ?= 4

GDS = build/gds/telota_core.gds
OSDI = build/telota_ota.osdi
CIRCUITS = $(wildcard cir/*.spice)

# wall and cpu time of a stage, children included
TIMED = TIMEFORMAT="stage $(1): wall %0R s, cpu %0U s user + %0S s system"; time

.PHONY: ispec size devices sim crossings opstudy pr test test-pytest $(CONFIG_TESTS) signoff layout layout-png lvs model datasheet plots linearity

ispec:
	$(PYTHON) -m telota.ispec $(foreach corner,$(ISPEC_CORNERS),--corner $(corner)) --build $(BUILD)

size: $(BUILD)/ispec/$(CORNER).json
	$(PYTHON) -m telota.size --corner $(CORNER) --ispec $<

devices: $(BUILD)/ispec/tt.json
	$(PYTHON) -m telota.devices --out $(BUILD)/devices --ispec $<

$(BUILD)/ispec/%.json:
	$(PYTHON) -m telota.ispec --corner $* --build $(BUILD)

AT = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

# every bench side by side at one corner; signoff reports each and fails at the end if any run failed
sim: $(GDS) $(OSDI)
	signoff sim signoff/telota.toml $(BENCHES) --corner $(CORNER) $(AT) --out build/sim/$(CORNER)

# pytest and each configuration's sign-off run side by side, each stage timed
test:
	@$(MAKE) --no-print-directory -k -j $(words test-pytest $(CONFIG_TESTS)) test-pytest $(CONFIG_TESTS)

test-pytest: $(GDS) $(OSDI)
	@$(call TIMED,pytest) ( $(PYTHON) -m pytest -q -n $(PYTEST_JOBS) tests 2>&1 | sed -u 's/^/[pytest] /'; exit $${PIPESTATUS[0]} )

$(CONFIG_TESTS): test-%: signoff/%.toml $(GDS) $(OSDI)
	@mkdir -p build
	@$(call TIMED,signoff run $<) ( signoff run $< 2>&1 | tee build/signoff-$*.log | sed -u 's/^/[$*] /'; \
	  tail -n 1 build/signoff-$*.log | grep -q "^SIGNOFF \(PASS\|OPEN\)" )

crossings: $(GDS) $(OSDI)
	$(PYTHON) -m telota.crossings

opstudy: $(GDS) $(OSDI)
	$(PYTHON) -m telota.opstudy

# about 10 minutes a corner, outside CI
linearity: $(OSDI)
	$(PYTHON) -m telota.linearity

pr: $(GDS) $(OSDI)
	signoff sim signoff/telota.toml pr --corner $(CORNER)

signoff: $(GDS) $(OSDI)
	signoff run signoff/telota.toml

layout: $(GDS)

# the layout script reads every device size from cir/
$(GDS): layout/telota_core.py $(CIRCUITS)
	$(KLAYOUT) -r layout/telota_core.py

layout-png:
	$(KLAYOUT) -rd png=doc/telota_core.png -r layout/telota_core.py

lvs: $(GDS)
	signoff run signoff/telota_core.toml --only lvs

# the datasheet and the README's result table from the last signoff run under $(SOURCE)
datasheet: $(GDS) $(OSDI)
	$(PYTHON) -m telota.datasheet --source $(SOURCE) $(DATASHEET_FLAGS)

# outside CI, with matplotlib; every run folder in $(RUNS) is searched in order for each bench's data
plots:
	$(PYTHON) -m telota.plots $(foreach run,$(RUNS),--run $(run))

model: $(OSDI)

$(OSDI): model/telota_ota.va
	@mkdir -p build
	openvaf $< -o $@
