PYTHON ?= build/venv/bin/python

.PHONY: all setup logic flow sizing unit_array layout floorplan drc-macro extract $(addprefix extract-,$(EXTRACTED)) model plots datasheet datasheet-check worst-split test signoff cputime crossings clean

all: logic flow sizing extract model

setup:
	bash tools/setup.sh

logic:
	$(MAKE) -C rtl all

flow:
	$(MAKE) -C flow

sizing:
	mkdir -p build/sizing
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/size.py --tables build/sizing | tee build/sizing/sizes.txt

unit_array:
	$(PYTHON) sizing/write_unit_array.py --out cells/unit_array.spice

# the drawn blocks, then the macro's floorplan with its bus table
layout:
	$(PYTHON) layout/unit_array.py
	$(PYTHON) layout/bias_mirror.py
	$(PYTHON) layout/cascode_switches.py
	$(PYTHON) layout/level_shifter.py
	$(PYTHON) layout/pad_network.py
	$(PYTHON) layout/esd_clamp.py
	$(MAKE) -s floorplan

# placement, buses and the bus table of cells/jundac.spice
floorplan:
	$(PYTHON) layout/jundac.py

# the kit's DRC deck on the floorplan with every drawn block in it, outside
# CI; density rules are left out, as in the blocks' own runs
DRC_MACRO = build/drc/jundac
drc-macro: layout
	rm -rf $(DRC_MACRO) && mkdir -p $(DRC_MACRO)
	$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/jundac.gds \
		--topcell=jundac --run_dir=$(DRC_MACRO) --mp=1 --no_density

# Magic's netlists of the drawn blocks but the array, with their parallel
# fingers merged, which every bench simulates (extracted = ... in their
# configurations)
merge = $(PYTHON) tools/merge_fingers.py build/extracted/$(1).spice build/extracted/$(1).merged.spice
extract_bias_mirror = signoff extract -D extraction= signoff/bias_mirror.toml bias_mirror && $(call merge,bias_mirror)
extract_cascode_switches = signoff extract -D extraction= signoff/cascode_switches.toml cascode_switches && \
	$(call merge,cascode_switches)
extract_level_shifter = signoff extract -D shifter_extraction= -D detector_extraction= signoff/level_shifter.toml \
	level_shifter dvdd_detector && $(call merge,level_shifter) && $(call merge,dvdd_detector)
extract_pad_network = signoff extract -D extraction= signoff/pad_network.toml pad_network && $(call merge,pad_network)
extract_esd_clamp = signoff extract -D extraction= signoff/esd_clamp.toml esd_clamp && $(call merge,esd_clamp)
EXTRACTED = bias_mirror cascode_switches level_shifter pad_network esd_clamp

extract: layout
	$(extract_bias_mirror)
	$(extract_cascode_switches)
	$(extract_level_shifter)
	$(extract_pad_network)
	$(extract_esd_clamp)

# one block drawn and extracted again, for the planted faults
$(addprefix extract-,$(EXTRACTED)): extract-%:
	$(PYTHON) layout/$*.py
	$(extract_$*)

model:
	mkdir -p build/model
	openvaf model/jundac.va -o build/model/jundac.osdi

# datasheet plots, each from its own runs under build/plots, outside CI
PLOTS = build/plots
PLOT_SIM = signoff sim signoff/jundac.toml
PLOT_PYTHON = PYTHONPATH=. $(PYTHON)

# The sample with the worst |DNL| of the dnl row at its corner. signoff sim runs
# samples 1 to N, so --samples N ends at the wanted one (N must be 2 or more).
LINEARITY_CORNER = ss
LINEARITY_SAMPLE = 2

# slowest wake-up of the wakeup_us row
POWERDOWN_CORNER = ff

# worst AVDD peak of the hbm rows
HBM_CONDITIONS = --corner ss --at hbm_kv=4 --at temp=85

plots: layout
	for cell in unit_array bias_mirror cascode_switches level_shifter dvdd_detector pad_network esd_clamp; do klayout -zz -rd cell=$$cell -r doc/plots/layout.py || exit 1; done
	$(PYTHON) doc/plots/jundac.py
	$(PLOT_PYTHON) doc/plots/tlp.py --runs build/signoff --out doc/plots/tlp.png
	mkdir -p $(PLOTS)
	$(PLOT_SIM) linearity --corner $(LINEARITY_CORNER) --samples $(LINEARITY_SAMPLE) --out $(PLOTS)/linearity -j 2
	$(PLOT_PYTHON) doc/plots/linearity.py --runs $(PLOTS)/linearity --corner $(LINEARITY_CORNER) \
		--sample $(LINEARITY_SAMPLE) --out doc/plots/linearity.png
	$(PLOT_SIM) settling --out $(PLOTS)/settling -j 2
	$(PLOT_PYTHON) doc/plots/settling.py --runs $(PLOTS)/settling --edges-ns 300,800 --out doc/plots/settling.png
	$(PLOT_SIM) powerdown --corner $(POWERDOWN_CORNER) --at dvdd_off=0 --out $(PLOTS)/powerdown -j 2
	$(PLOT_PYTHON) doc/plots/powerdown.py --run $(PLOTS)/powerdown/spec/powerdown/$(POWERDOWN_CORNER)_dvdd_off_0.0 \
		--corner $(POWERDOWN_CORNER) --out doc/plots/powerdown.png
	$(PLOT_SIM) hbm $(HBM_CONDITIONS) --out $(PLOTS)/hbm -j 2
	$(PLOT_PYTHON) doc/plots/hbm.py --runs $(PLOTS)/hbm --out doc/plots/hbm.png
	$(PLOT_SIM) spectrum --corner tt --out $(PLOTS)/spectrum -j 2
	$(PLOT_PYTHON) doc/plots/spectrum.py --raw $(PLOTS)/spectrum/spec/spectrum/tt/spectrum.raw --vector vpad \
		--title "Spectrum of the fitted model, 1 MS/s, spectrum bench, tt corner" \
		--caption "model fitted to the extracted blocks, no mismatch" --out doc/plots/spectrum.png

# datasheet figures, generated from the last whole run of signoff/jundac.toml
SIGNOFF_RUN = build/signoff/jundac
datasheet:
	$(PYTHON) -m measure.datasheet --run $(SIGNOFF_RUN) --out doc/datasheet_figures.rst

datasheet-check:
	$(PYTHON) -m measure.datasheet --run $(SIGNOFF_RUN) --out build/datasheet_figures.rst
	diff -u doc/datasheet_figures.rst build/datasheet_figures.rst

# The model bench at the corner of the worst dnl and inl samples, up to the
# later of the two, outside CI. signoff sim runs samples 1 to N.
SPLIT_CORNER = ss
SPLIT_SAMPLES = 16
worst-split:
	signoff sim signoff/jundac.toml model --corner $(SPLIT_CORNER) --samples $(SPLIT_SAMPLES) --out build/signoff/split-$(SPLIT_CORNER) -j 2
	$(PYTHON) -m measure.datasheet --run $(SIGNOFF_RUN) --split-run build/signoff/split-$(SPLIT_CORNER) --out doc/datasheet_split.rst

test: logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s -C rtl bench

# run times of the last whole sign-off run, a bench or a fault a row
cputime:
	$(PYTHON) -m measure.cputime $(SIGNOFF_RUN) $(addprefix build/signoff/,$(BLOCKS))

# Every configuration runs whole, and any one failing fails the target. Eight
# linearity runs (ss, two-vertex ramps) took 98 s at -j 8 against 162 s at
# -j 4 on 8 cores, so the DAC's run takes every core. The six blocks' runs
# are short and go one after another on one more job beside it, with their
# logs printed after the DAC's.
BLOCKS = unit_array bias_mirror cascode_switches level_shifter pad_network esd_clamp
SIGNOFF_JOBS ?= $(shell nproc)
SIGNOFF_LOGS = build/signoff-logs
signoff: logic extract
	rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	status=0; \
	for name in $(BLOCKS); do \
		signoff run signoff/$$name.toml -j 1 > $(SIGNOFF_LOGS)/$$name.log 2>&1 || echo $$name >> $(SIGNOFF_LOGS)/failed; \
	done & blocks=$$!; \
	signoff run signoff/jundac.toml -j $(SIGNOFF_JOBS) || status=1; \
	wait $$blocks; \
	for name in $(BLOCKS); do cat $(SIGNOFF_LOGS)/$$name.log; done; \
	[ ! -e $(SIGNOFF_LOGS)/failed ] || status=1; \
	exit $$status

# crossings of the ranges that the locked corners leave out, outside CI
CROSSINGS = build/crossings
CROSSING_JOBS ?= 2
CROSSING_NAMES = ss_high_cold ss_high_hot ff_low_cold ff_low_hot ff_wcs_hot ss_bcs_hot tt ss ff
crossing_command = $(strip signoff sim benches/crossings.toml $(2) --corner $(1) $(3) --out $(CROSSINGS)/$(1)/sim -j $(CROSSING_JOBS))

# a failed run is written down and the next one goes on, so that the record shows every crossing
define crossing
	rm -rf $(CROSSINGS)/$(1) && mkdir -p $(CROSSINGS)/$(1)
	echo '$(crossing_command)' > $(CROSSINGS)/$(1)/command
	$(crossing_command) > $(CROSSINGS)/$(1)/log 2>&1; echo $$? > $(CROSSINGS)/$(1)/status
	sed -n '/^row /p' $(CROSSINGS)/$(1)/log
endef

# rows with their own temperature or AVDD get the crossing's through --at. The
# sign-off corners run the pin matrix, whose 4 kV rows live in the crossings only.
crossings:
	mkdir -p $(CROSSINGS)
	sh tools/crossing_state.sh > $(CROSSINGS)/revision
	$(call crossing,ss_high_cold,level_shifter function leakage,--at temp=-40)
	$(call crossing,ss_high_hot,level_shifter function leakage clamp_idle clamp_powerup sequencing,--at temp=85)
	$(call crossing,ff_low_cold,level_shifter leakage clamp_idle clamp_powerup sequencing,--at vdd=3.0 --at temp=-40)
	$(call crossing,ff_low_hot,level_shifter leakage clamp_idle clamp_powerup sequencing,--at vdd=3.0 --at temp=85)
	$(call crossing,ff_wcs_hot,clamp_powerup)
	$(call crossing,ss_bcs_hot,hbm matrix,--at temp=85)
	$(call crossing,tt,matrix)
	$(call crossing,ss,matrix)
	$(call crossing,ff,matrix)
	sh tools/crossing_state.sh $(CROSSINGS)/revision > $(CROSSINGS)/revision.end
	$(PYTHON) -m measure.crossings --config benches/crossings.toml \
		--revision $(CROSSINGS)/revision --revision-end $(CROSSINGS)/revision.end --out doc/crossings.rst \
		$(addprefix $(CROSSINGS)/,$(CROSSING_NAMES))

clean:
	rm -rf build
