# mastrel: make typical | noise CD=1p | calib | logic | draw | layout | test | signoff
#          logic-bench | flow | spectrum [LINE=co57] | sweep | linearity | sensitivity | datasheet | pictures
SIGNOFF_CONFIG := signoff/mastrel.toml
CELL_CONFIGS := $(filter-out $(SIGNOFF_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
CD ?= 7p
LINE ?= am241,co57
SWEEP_CD ?= 1p,2p,3p,4p,5p,6p,7p
# the model's agreement row beyond the detector's range, swept beside it
AGREEMENT_CD := 12p
SWEEP_ILEAK := 0.05n,0.1n,0.2n,0.3n,0.4n,0.5n
MODEL_CORNERS := tt ss_cold ff_hot
# each corner with its own temperature, so that signoff adds no run at another one
MODEL_CORNER_TEMPS := tt:27 ss_cold:-40 ff_hot:85
RUN ?= build/signoff/mastrel
COSIM := build/cosim/calib_cosim.so
LOGIC := logic/calib.sv logic/calib_cosim.sv

# Python environment
VENV := build/venv
REQUIREMENTS := tools/requirements.txt
PYTHON := $(VENV)/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3

# The benches' post scripts call python3, so the environment's bin comes first for every recipe.
VENV_BIN := $(CURDIR)/$(VENV)/bin
export PATH := $(VENV_BIN):$(subst $(VENV_BIN):,,$(PATH))

# a make value as one shell word
quote = '$(subst ','\'',$(1))'

.PHONY: all logic venv typical noise calib baseline loop budget box draw layout pictures test pytest signoff \
	logic-bench flow spectrum sweep linearity sensitivity datasheet clean check-cd check-sweep-cd check-line check-klayout

all: logic

logic: $(COSIM)

# vlnggen names the library after the first .v file, so the wrapper is linked under that name.
$(COSIM): $(LOGIC)
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../logic/calib_cosim.sv build/cosim/calib_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module calib_cosim calib_cosim.v ../../logic/calib.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $(COSIM) || { tail -20 build/cosim/vlnggen.log; exit 1; }

venv: $(VENV)/requirements.txt

# Build afresh when the list changes, so that a dropped or re-pinned package does not linger.
$(VENV)/requirements.txt: $(REQUIREMENTS)
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r $(REQUIREMENTS)
	cp $(REQUIREMENTS) $@

# settings checked before any run
check-cd:
	@python3 tools/check_setting.py capacitance $(call quote,CD=$(CD))

check-sweep-cd:
	@python3 tools/check_setting.py capacitances $(call quote,SWEEP_CD=$(SWEEP_CD))

check-line:
	@python3 tools/check_setting.py lines $(call quote,LINE=$(LINE))

check-klayout:
	@$(PYTHON_EXE) -c 'import klayout.db, klayout.lay' \
		|| { echo "make: PYTHON_EXE=$(PYTHON_EXE) cannot import klayout; point it at a Python with the klayout module" >&2; exit 1; }

# calibration logic: Verilator testbench and Icarus reset test, then the stock OpenROAD flow
logic-bench:
	signoff sim $(SIGNOFF_CONFIG) logic --corner tt

flow:
	signoff sim $(SIGNOFF_CONFIG) flow --corner tt

# benches at tt
typical: logic draw venv
	signoff sim $(SIGNOFF_CONFIG) channel --corner tt --samples 0

noise: check-cd draw venv
	signoff sim $(SIGNOFF_CONFIG) noise --corner tt --at cd=$(CD)

calib: logic draw venv
	signoff sim $(SIGNOFF_CONFIG) calib --corner tt --samples 0

baseline: draw venv
	signoff sim $(SIGNOFF_CONFIG) baseline --corner tt

loop: draw
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt

# noise power by block at each corner, on the schematic
budget: draw venv
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(SIGNOFF_CONFIG) budget --corner $$corner --schematic --at cd=7p --at ileak=0.05n --out build/signoff/budget.$$corner || exit 1; \
	done

# the channel over the box of supplies, temperatures, process and passives, outside CI
box: logic draw venv
	signoff run signoff/box/box.toml

# noise model records, outside CI
# the model bench at typical and 0 C, then both lines and their FWHM from the model's ENC
spectrum: check-line draw venv
	signoff sim $(SIGNOFF_CONFIG) model --corner tt --samples 0 --at cd=7p --at ileak=0.05n --at temp=0 --out build/signoff/model.spectrum
	$(PYTHON) model/records.py spectrum build/signoff/model.spectrum --line $(call quote,$(LINE)) --out build/model

# ENC against detector capacitance at each corner, and against leakage at typical, transistors and model side by side
# signoff exits non-zero when model_enc is missed at a point outside its own (12 pF at ff_hot), so its
# status is not used here; the records fail instead when any swept point has no run.
sweep: check-sweep-cd draw venv
	for entry in $(MODEL_CORNER_TEMPS); do \
		corner=$${entry%%:*}; temp=$${entry#*:}; \
		at="--at cd=$(SWEEP_CD),$(AGREEMENT_CD) --at ileak=0.05n --at temp=$$temp"; \
		signoff sim $(SIGNOFF_CONFIG) model --corner $$corner --samples 0 $$at -j 2 --out build/signoff/model.sweep.$$corner; \
		$(PYTHON) model/records.py sweep build/signoff/model.sweep.$$corner --expect $(SWEEP_CD),$(AGREEMENT_CD) \
			--out model/records/sweep_$$corner.csv \
			--command "make sweep (signoff sim $(SIGNOFF_CONFIG) model --corner $$corner --samples 0 $$at, then model/records.py sweep)" || exit 1; \
	done
	-signoff sim $(SIGNOFF_CONFIG) model --corner tt --samples 0 --at cd=7p --at ileak=$(SWEEP_ILEAK) --at temp=27 -j 2 --out build/signoff/model.leakage.tt
	$(PYTHON) model/records.py leakage build/signoff/model.leakage.tt --expect $(SWEEP_ILEAK) --out model/records/leakage_tt.csv \
		--command "make sweep (signoff sim $(SIGNOFF_CONFIG) model --corner tt --samples 0 --at cd=7p --at ileak=$(SWEEP_ILEAK) --at temp=27, then model/records.py leakage)"

# slow gain from 10 to 150 keV on the transistors at each corner
linearity: draw venv
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(SIGNOFF_CONFIG) model --corner $$corner --samples 0 --out build/signoff/model.linearity.$$corner || exit 1; \
		$(PYTHON) model/records.py linearity build/signoff/model.linearity.$$corner --out model/records/linearity_$$corner.csv \
			--command "make linearity (signoff sim $(SIGNOFF_CONFIG) model --corner $$corner --samples 0, then model/records.py linearity)" || exit 1; \
	done

# ENC, slow gain and slow peaking at tt with each bench bias moved on its own, outside CI
SENSITIVITY_RUNS := build/signoff/sensitivity
SENSITIVITY_SIM = signoff sim $(SIGNOFF_CONFIG) noise --corner tt --samples 0

sensitivity: draw venv
	rm -rf $(SENSITIVITY_RUNS)
	$(SENSITIVITY_SIM) --out $(SENSITIVITY_RUNS)/nominal
	steps=$$($(PYTHON) tools/sensitivity.py steps) || exit 1; \
	for step in $$steps; do \
		$(SENSITIVITY_SIM) --at $$step -j 2 --out $(SENSITIVITY_RUNS)/$${step%%=*} || exit 1; \
	done
	mkdir -p doc/records
	$(PYTHON) tools/sensitivity.py record $(SENSITIVITY_RUNS) --out doc/records/sensitivity_tt.csv \
		--generator "make sensitivity ($(SENSITIVITY_SIM), then with --at NAME=LOW,HIGH -j 2 for each step that tools/sensitivity.py steps reads from benches/bias.inc, then tools/sensitivity.py record)"

# doc/datasheet.md, its plots and the README's results, from the latest sign-off runs
datasheet: venv
	$(PYTHON) doc/make_datasheet.py --run $(RUN) $(DATASHEET_ARGS)

pytest: venv
	$(PYTHON) -m pytest -q tests

# drawn core: Magic Tcl, one script a cell; GDS and logs stay in build/layout
DRAWN := preamp pbias rfbias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

draw: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	test -f $(MAGICRC) || { echo "make: no Magic setup at $(MAGICRC); set PDK_ROOT to the SKY130 kit" >&2; exit 1; }
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null \
		|| { tail -20 $*.log; exit 1; }
	test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

# DRC, LVS, extraction and the drawn cells' own benches on the extracted netlists
# A drawn cell without a configuration of its own is checked in another's, as pbias is in preamp's.
cell_runs = for config in $(CELL_CONFIGS); do signoff run $$config || status=1; done; \
	echo; python3 tools/summary.py $(CELL_CONFIGS) || status=1

layout: draw
	status=0; $(cell_runs); exit $$status

pictures: check-klayout draw
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

# every configuration once: the channel, then the drawn cells as layout runs them
signoff: logic draw venv
	status=0; signoff run $(SIGNOFF_CONFIG) || status=1; $(cell_runs); exit $$status

# what CI runs, in this order even under -j, so that a failed pytest stops it early
.NOTPARALLEL: test
test: pytest signoff

clean:
	rm -rf build
