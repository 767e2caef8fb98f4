PYTHON ?= build/venv/bin/python

.PHONY: all setup logic sizing unit_array layout plots test signoff crossings clean

all: logic sizing layout

setup:
	bash tools/setup.sh

logic:
	$(MAKE) -C rtl all

sizing:
	mkdir -p build/sizing
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/size.py --tables build/sizing | tee build/sizing/sizes.txt

unit_array:
	$(PYTHON) sizing/write_unit_array.py --out cells/unit_array.spice

layout:
	$(PYTHON) layout/unit_array.py

plots: layout
	klayout -zz -r doc/plots/unit_array.py

test: logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s -C rtl bench

# both configurations run whole, and either one failing fails the target
signoff: logic layout
	status=0; \
	signoff run signoff/unit_array.toml || status=1; \
	signoff run signoff/jundac.toml || status=1; \
	exit $$status

# crossings of the ranges that the locked corners leave out, outside CI
CROSSINGS = build/crossings
CROSSING_NAMES = ss_high_cold ss_high_hot ff_low_cold ff_low_hot ff_wcs_hot ss_bcs_hot
crossing_command = $(strip signoff sim benches/crossings.toml $(2) --corner $(1) $(3) --out $(CROSSINGS)/$(1)/sim -j 2)

# a failed run is written down and the next one goes on, so that the record shows every crossing
define crossing
	rm -rf $(CROSSINGS)/$(1) && mkdir -p $(CROSSINGS)/$(1)
	echo '$(crossing_command)' > $(CROSSINGS)/$(1)/command
	$(crossing_command) > $(CROSSINGS)/$(1)/log 2>&1; echo $$? > $(CROSSINGS)/$(1)/status
	sed -n '/^row /p' $(CROSSINGS)/$(1)/log
endef

# rows with their own temperature or AVDD get the crossing's through --at
crossings:
	mkdir -p $(CROSSINGS)
	sh tools/crossing_state.sh > $(CROSSINGS)/revision
	$(call crossing,ss_high_cold,level_shifter function leakage,--at temp=-40)
	$(call crossing,ss_high_hot,level_shifter function leakage clamp_idle clamp_powerup sequencing,--at temp=85)
	$(call crossing,ff_low_cold,level_shifter leakage clamp_idle clamp_powerup sequencing,--at vdd=3.0 --at temp=-40)
	$(call crossing,ff_low_hot,level_shifter leakage clamp_idle clamp_powerup sequencing,--at vdd=3.0 --at temp=85)
	$(call crossing,ff_wcs_hot,clamp_powerup)
	$(call crossing,ss_bcs_hot,hbm,--at temp=85)
	sh tools/crossing_state.sh $(CROSSINGS)/revision > $(CROSSINGS)/revision.end
	$(PYTHON) -m measure.crossings --config benches/crossings.toml \
		--revision $(CROSSINGS)/revision --revision-end $(CROSSINGS)/revision.end --out doc/crossings.rst \
		$(addprefix $(CROSSINGS)/,$(CROSSING_NAMES))

clean:
	rm -rf build
