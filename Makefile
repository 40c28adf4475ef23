# kadri-prims: reference cells, tests and sign-off

BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
PRIMS_SKY130 := $(BUILD)/prims/sky130
KADRI := $(PYTHON) -m kadri.cli
SOURCES := pyproject.toml $(shell find kadri -name '*.py' -o -name '*.j2')

REFERENCE_SKY130 := kp_pair_n kp_pair_p kp_mirror_n kp_mirror_p kp_pair_n_lmin kp_pair_p_lmin_cc
REFERENCE_GDS := $(REFERENCE_SKY130:%=$(PRIMS_SKY130)/%.gds)

.PHONY: all setup prims-sky130 test signoff clean

all: prims-sky130
	@echo "reference cells (GDS):"
	@for gds in $(REFERENCE_GDS); do echo "  $$gds"; done

setup: $(BUILD)/.setup

$(BUILD)/.setup: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --editable '.[test]'
	@touch $@

prims-sky130: $(REFERENCE_GDS) $(BUILD)/benches/prims_sky130/.done

$(BUILD)/benches/prims_sky130/.done: $(SOURCES) | setup
	$(PYTHON) -m kadri.spice.benches $(dir $@)
	@touch $@

# each rule writes NAME.tcl, NAME.spice, NAME.placement and NAME.gds together
$(PRIMS_SKY130)/kp_pair_n.gds: $(SOURCES) | setup
	$(KADRI) gen pair --kit sky130 --dev nfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA --dummies 2 --guard \
		--name kp_pair_n --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_pair_p.gds: $(SOURCES) | setup
	$(KADRI) gen pair --kit sky130 --dev pfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA --dummies 2 --guard \
		--name kp_pair_p --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_mirror_n.gds: $(SOURCES) | setup
	$(KADRI) gen mirror --kit sky130 --dev nfet_01v8 --ratio 1:1:4 --centroid --name kp_mirror_n --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_mirror_p.gds: $(SOURCES) | setup
	$(KADRI) gen mirror --kit sky130 --dev pfet_01v8 --ratio 1:1:4 --centroid --name kp_mirror_p --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_pair_n_lmin.gds: $(SOURCES) | setup
	$(KADRI) gen pair --kit sky130 --dev nfet_01v8 --w 2 --l 0.15 --pattern ABAB --dummies 1 \
		--name kp_pair_n_lmin --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_pair_p_lmin_cc.gds: $(SOURCES) | setup
	$(KADRI) gen pair --kit sky130 --dev pfet_01v8 --w 2 --l 0.15 --centroid \
		--name kp_pair_p_lmin_cc --out $(PRIMS_SKY130)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: prims-sky130
	signoff run signoff/prims_sky130.toml

clean:
	rm -rf $(BUILD)
