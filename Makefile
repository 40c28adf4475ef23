# kadri-prims: reference cells, layout checks, tests and sign-off

BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
PRIMS_SKY130 := $(BUILD)/prims/sky130
PRIMS_SG13G2 := $(BUILD)/prims/sg13g2
KADRI := $(PYTHON) -m kadri.cli
# a change of a drawing command below redraws the cells too
SOURCES := Makefile pyproject.toml $(shell find kadri -name '*.py' -o -name '*.j2' -o -name '*.csv')

REFERENCE_SKY130 := kp_pair_n kp_pair_p kp_mirror_n kp_mirror_p kp_pair_n_lmin kp_pair_p_lmin_cc kp_pnp_1_8
REFERENCE_GDS := $(REFERENCE_SKY130:%=$(PRIMS_SKY130)/%.gds)

# dummy units at each row end, drawn and then required by check-layout
DUMMIES_kp_pair_n := 2
DUMMIES_kp_pair_p := 2
DUMMIES_kp_mirror_n := 2
DUMMIES_kp_mirror_p := 2
DUMMIES_kp_pair_n_lmin := 1
DUMMIES_kp_pair_p_lmin_cc := 2
DUMMIES_kp_pnp_1_8 := 1

# the ihp-sg13g2 counterparts, of the same names and dummy counts, in 2 um fingers
REFERENCE_SG13G2 := $(REFERENCE_SKY130)
REFERENCE_SG13G2_GDS := $(REFERENCE_SG13G2:%=$(PRIMS_SG13G2)/%.gds)
GEN_SG13G2_kp_pair_n := pair --dev sg13_lv_nmos --w 8 --l 1 --fingers 4 --pattern ABBA --guard
GEN_SG13G2_kp_pair_p := pair --dev sg13_lv_pmos --w 8 --l 1 --fingers 4 --pattern ABBA --guard
GEN_SG13G2_kp_mirror_n := mirror --dev sg13_lv_nmos --ratio 1:1:4 --centroid
GEN_SG13G2_kp_mirror_p := mirror --dev sg13_lv_pmos --ratio 1:1:4 --centroid
GEN_SG13G2_kp_pair_n_lmin := pair --dev sg13_lv_nmos --w 4 --l 0.13 --pattern ABBA
GEN_SG13G2_kp_pair_p_lmin_cc := pair --dev sg13_lv_pmos --w 4 --l 0.13 --centroid
GEN_SG13G2_kp_pnp_1_8 := bjt-array --dev pnpMPA --ratio 1:8

OPAMP_KITS := sky130 sg13g2
# matched groups of the op-amp layout of each kit, judged by check-layout
OPAMP_GROUPS := pair load bias
KIT_sky130 := sky130
KIT_sg13g2 := ihp-sg13g2
OPAMP_BUILT := $(OPAMP_KITS:%=$(BUILD)/opamp2s/%/.done)
OPAMP_VIEWS := $(OPAMP_KITS:%=$(BUILD)/views/opamp2s/%/.done)

.PHONY: all setup prims-sky130 prims-sg13g2 opamp2s views check-layout check-layout-sky130 check-layout-sg13g2 \
	opdata size test signoff clean

all: prims-sky130 prims-sg13g2 opamp2s views
	@echo "reference cells (GDS):"
	@for gds in $(REFERENCE_GDS) $(REFERENCE_SG13G2_GDS); do echo "  $$gds"; done
	@echo "op-amp schematics and benches:"
	@for kit in $(OPAMP_KITS); do echo "  $(BUILD)/opamp2s/$$kit/opamp2s.spice, $(BUILD)/benches/opamp2s_$$kit/"; done
	@echo "op-amp symbol, LEF abstract and Verilog-A model, compared with views/ by signoff's rebuilt check:"
	@for kit in $(OPAMP_KITS); do echo "  $(BUILD)/views/opamp2s/$$kit/"; done

# schematic netlist and the ten benches of each kit, from its committed design file, and
# the layout where the kit's layout half is built
opamp2s: $(OPAMP_BUILT)

$(BUILD)/opamp2s/%/.done: designs/opamp2s_%.toml $(SOURCES) | setup
	$(PYTHON) -m kadri.blocks.opamp2s.build --kit $(KIT_$*) --out $(BUILD)
	@touch $@

# the op-amp's symbol and LEF abstract of each kit, from its built layout, and its Verilog-A
# model from the committed parameters, built with OpenVAF; the committed copies in views/
# are written by kadri views with the datasheet, which characterises the block again
views: $(OPAMP_VIEWS)

$(BUILD)/views/opamp2s/%/.done: $(BUILD)/opamp2s/%/.done views/opamp2s/%/opamp2s_params.toml | setup
	$(KADRI) views opamp2s --kit $(KIT_$*) --only symbol,lef,veriloga --out $(BUILD)/views --build $(BUILD)
	@touch $@

# operating-point tables of both kits, committed beside their generator
opdata: setup
	$(PYTHON) -m kadri.kits.data.opdata --kit sky130 --kit ihp-sg13g2

# rewrites the committed design files, each refined with the wiring of its own extracted
# layout: on sky130 with the CMRR and offset-sigma targets moved so that the load stops
# growing before it costs phase margin. The ihp-sg13g2 design was first sized with the
# wiring estimate of its floorplan (doc/study/opamp2s_sg13g2_floorplan_wiring.toml).
size: opamp2s
	signoff extract signoff/opamp2s_sky130.toml
	$(KADRI) size opamp2s --kit sky130 --vdd 1.8 --cl 2p --target cmrr_db=64.5 --target vos_sigma_mv=1.5 \
		--wiring $(BUILD)/extracted/opamp2s.spice --start designs/opamp2s_sky130.toml
	signoff extract signoff/opamp2s_sg13g2.toml
	$(KADRI) size opamp2s --kit ihp-sg13g2 --vdd 1.2 --cl 2p \
		--wiring $(BUILD)/extracted/opamp2s.spice --start designs/opamp2s_sg13g2.toml

setup: $(BUILD)/.setup

$(BUILD)/.setup: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --editable '.[test]'
	@touch $@

prims-sky130: $(REFERENCE_GDS) $(BUILD)/benches/prims_sky130/.done

$(BUILD)/benches/prims_sky130/.done: $(SOURCES) | setup
	$(PYTHON) -m kadri.spice.benches $(dir $@)
	@touch $@

prims-sg13g2: $(REFERENCE_SG13G2_GDS) $(BUILD)/benches/prims_sg13g2/.done

$(BUILD)/benches/prims_sg13g2/.done: $(SOURCES) | setup
	$(PYTHON) -m kadri.spice.benches $(dir $@) --kit ihp-sg13g2
	@touch $@

$(REFERENCE_SG13G2_GDS): $(PRIMS_SG13G2)/%.gds: $(SOURCES) | setup
	$(KADRI) gen $(GEN_SG13G2_$*) --kit ihp-sg13g2 --dummies $(DUMMIES_$*) --name $* --out $(PRIMS_SG13G2)

# each rule writes NAME.tcl, NAME.spice, NAME.placement and NAME.gds together
$(PRIMS_SKY130)/kp_pair_n.gds: $(SOURCES) | setup
	$(KADRI) gen pair --kit sky130 --dev nfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA \
		--dummies $(DUMMIES_kp_pair_n) --guard --name kp_pair_n --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_pair_p.gds: $(SOURCES) | setup
	$(KADRI) gen pair --kit sky130 --dev pfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA \
		--dummies $(DUMMIES_kp_pair_p) --guard --name kp_pair_p --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_mirror_n.gds: $(SOURCES) | setup
	$(KADRI) gen mirror --kit sky130 --dev nfet_01v8 --ratio 1:1:4 --centroid \
		--dummies $(DUMMIES_kp_mirror_n) --name kp_mirror_n --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_mirror_p.gds: $(SOURCES) | setup
	$(KADRI) gen mirror --kit sky130 --dev pfet_01v8 --ratio 1:1:4 --centroid \
		--dummies $(DUMMIES_kp_mirror_p) --name kp_mirror_p --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_pair_n_lmin.gds: $(SOURCES) | setup
	$(KADRI) gen pair --kit sky130 --dev nfet_01v8 --w 2 --l 0.15 --pattern ABBA \
		--dummies $(DUMMIES_kp_pair_n_lmin) --name kp_pair_n_lmin --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_pair_p_lmin_cc.gds: $(SOURCES) | setup
	$(KADRI) gen pair --kit sky130 --dev pfet_01v8 --w 2 --l 0.15 --centroid \
		--dummies $(DUMMIES_kp_pair_p_lmin_cc) --name kp_pair_p_lmin_cc --out $(PRIMS_SKY130)

$(PRIMS_SKY130)/kp_pnp_1_8.gds: $(SOURCES) | setup
	$(KADRI) gen bjt-array --kit sky130 --dev pnp_05v5 --ratio 1:8 \
		--dummies $(DUMMIES_kp_pnp_1_8) --name kp_pnp_1_8 --out $(PRIMS_SKY130)

# centroid, dummies and guard ring of every reference cell; every cell is
# checked and the target fails if any one fails
check-layout: check-layout-sky130 check-layout-sg13g2

check-layout-sky130: prims-sky130 opamp2s
	@status=0; \
	$(foreach cell,$(REFERENCE_SKY130),$(KADRI) check --kit sky130 --dummies $(DUMMIES_$(cell)) \
		$(PRIMS_SKY130)/$(cell).gds || status=1;) \
	$(foreach group,$(OPAMP_GROUPS),$(KADRI) check --kit sky130 --dummies 2 --cell opamp2s_$(group) \
		$(BUILD)/opamp2s/sky130/opamp2s.gds || status=1;) \
	exit $$status

# on ihp-sg13g2 also the kit rules that we measure ourselves: LU.b and the wide-line spacings,
# on every reference cell and on the whole op-amp
check-layout-sg13g2: prims-sg13g2 opamp2s
	@status=0; \
	$(foreach cell,$(REFERENCE_SG13G2),$(KADRI) check --kit ihp-sg13g2 --dummies $(DUMMIES_$(cell)) \
		$(PRIMS_SG13G2)/$(cell).gds || status=1;) \
	$(foreach group,$(OPAMP_GROUPS),$(KADRI) check --kit ihp-sg13g2 --dummies 2 --cell opamp2s_$(group) \
		$(BUILD)/opamp2s/sg13g2/opamp2s.gds || status=1;) \
	$(foreach cell,$(REFERENCE_SG13G2),$(PYTHON) -m kadri.checks.ihp_rules $(PRIMS_SG13G2)/$(cell).gds || status=1;) \
	$(PYTHON) -m kadri.checks.ihp_rules $(BUILD)/opamp2s/sg13g2/opamp2s.gds || status=1; \
	exit $$status

test: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/prims_sky130.toml
	signoff run signoff/prims_sg13g2.toml
	signoff run signoff/opamp2s_sky130.toml
	signoff run signoff/opamp2s_sg13g2.toml

clean:
	rm -rf $(BUILD)
