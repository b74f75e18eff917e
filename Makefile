CORNER ?= tt
TEMP ?=
VDD ?=
PYTHON ?= python3
BUILD ?= build
ISPEC_CORNERS = tt ss ff
PDK_ROOT ?= /opt/pdk
SOURCE ?= .
RUNS ?= build/signoff/telota
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BENCHES = supply olgain loop_dm loop_cm noise thd closed mismatch startup
CONFIGS = $(wildcard signoff/*.toml)
CONFIG_RUNS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: ispec size devices sim crossings opstudy pr test signoff layout layout-png lvs model datasheet plots linearity

ispec:
	$(PYTHON) -m telota.ispec $(foreach corner,$(ISPEC_CORNERS),--corner $(corner)) --build $(BUILD)

size: $(BUILD)/ispec/$(CORNER).json
	$(PYTHON) -m telota.size --corner $(CORNER) --ispec $<

devices: $(BUILD)/ispec/tt.json
	$(PYTHON) -m telota.devices --out $(BUILD)/devices --ispec $<

$(BUILD)/ispec/%.json:
	$(PYTHON) -m telota.ispec --corner $* --build $(BUILD)

AT = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

# every bench runs, and the target fails at the end if any of them failed
sim:
	@failed=""; \
	for bench in $(BENCHES); do \
	  signoff sim signoff/telota.toml $$bench --corner $(CORNER) $(AT) --out build/sim/$$bench || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "make sim: failed at $(CORNER) $(AT):$$failed" >&2; exit 1; fi

# every sign-off simulation loads the model through [spice] osdi in signoff/telota.toml
test: model
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@for config in $(CONFIG_RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q "^SIGNOFF \(PASS\|OPEN\)" || exit 1; \
	done

crossings:
	$(PYTHON) -m telota.crossings

opstudy:
	$(PYTHON) -m telota.opstudy

# about 10 minutes a corner, outside CI
linearity: model
	$(PYTHON) -m telota.linearity

pr:
	signoff sim signoff/telota.toml pr --corner $(CORNER)

signoff:
	signoff run signoff/telota.toml

layout:
	$(KLAYOUT) -r layout/telota_core.py

layout-png:
	$(KLAYOUT) -rd png=doc/telota_core.png -r layout/telota_core.py

lvs: layout
	signoff run signoff/telota_core.toml --only lvs

# the datasheet and the README's result table from the last signoff run under $(SOURCE)
datasheet:
	$(PYTHON) -m telota.datasheet --source $(SOURCE) $(DATASHEET_FLAGS)

# outside CI, with matplotlib; every run folder in $(RUNS) is searched in order for each bench's data
plots:
	$(PYTHON) -m telota.plots $(foreach run,$(RUNS),--run $(run))

model: build/telota_ota.osdi

build/telota_ota.osdi: model/telota_ota.va
	@mkdir -p build
	openvaf $< -o $@
