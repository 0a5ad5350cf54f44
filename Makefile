# cattail build: netlists from the xschem cells, tests, sign-off

PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := input_stage input_stage_plain folded_cascode bias bootstrap_switch release hold_extra
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG := signoff/cattail.toml

# PYTHON
# Every Python step runs in a virtual environment under build/, because
# Debian's own python3 refuses pip installs (PEP 668). It sees the system's
# packages, so the klayout module stays visible. Its bin/ leads PATH, so the
# benches' post scripts that signoff starts run in it as well.
BASE_PYTHON := $(shell command -v python3)
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists layout layout-plot layout-rules test signoff main crossings offset-record schematic-figures \
	results-table rail-tables crossings-table hd3-sweep datasheet datasheet-plots model model-edge spectrum \
	sample-2pf-record pd-cases pd-table crossings-modes crossings-modes-table loop-transient clean

all: netlists

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "no python3 on PATH"; exit 1; }
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -c "import klayout.db, numpy, matplotlib, pytest"
	@touch $@

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/input_stage.gds build/layout/input_stage_plain.gds
MERGED := $(LAYOUTS:%.gds=%_merged.spice)

layout:
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/input_stage.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "magic wrote no $$gds"; exit 1; }; done
	@rm -f $(MERGED)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/extract.log 2>&1 || { tail -20 build/extract.log; exit 1; }
	@grep "^extract:" build/extract.log || true
	@for netlist in $(MERGED); do test -s $$netlist || { echo "magic wrote no $$netlist"; exit 1; }; done

layout-plot: venv layout
	$(PYTHON) layout/plot.py build/layout/input_stage.gds doc/input_stage_layout.png

# our own measurement of LU.b and the wide-line spacing rules on the drawn GDS
layout-rules: venv layout
	$(PYTHON) layout/rules.py $(LAYOUTS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: venv netlists layout layout-rules
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

main: venv netlists layout
	signoff sim $(CONFIG) sample --corner tt

# CROSSINGS
# Outside CI. Each bench runs once at each crossing into its own folder, so
# `make -j3 crossings` runs three at a time. A missed row or a failed run does
# not stop the others; the target fails at the end if any run failed.
CROSSINGS := fast_hot_low slow_cold_low_cbcs slow_cold_high_cwcs slow_hot_high_cwcs \
	fast_cold_high_cwcs sf_hot_low fs_hot_low
CROSSING_BENCHES := track step sample loop
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench)-%.log))

crossings: $(CROSSING_RUNS)
	@for log in $(CROSSING_RUNS); do echo "== $$log"; grep -v "^Not a sign-off" $$log; done
	@! grep -L "^exit 0$$" $(CROSSING_RUNS) | grep .

# tables of the last crossing runs, written into the crossings notes
crossings-table: venv
	$(PYTHON) crossings/table.py --runs build/crossings --doc doc/crossings.rst

# The modes at the same crossings: the sleep bench, and the sample bench in
# the 2 pF mode alone.
MODE_CROSSING_RUNS := $(CROSSINGS:%=build/crossings/sleep-%.log) $(CROSSINGS:%=build/crossings/sample_2pf-%.log)

crossings-modes: $(MODE_CROSSING_RUNS)
	@for log in $(MODE_CROSSING_RUNS); do echo "== $$log"; grep -v "^Not a sign-off" $$log; done
	@! grep -L "^exit 0$$" $(MODE_CROSSING_RUNS) | grep .

crossings-modes-table: venv
	$(PYTHON) crossings/table.py --modes --runs build/crossings --doc doc/crossings.rst

build/crossings/sample_2pf-%.log: venv netlists layout
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml sample --corner $* --samples 0 --at rate=1 \
		--out build/crossings/sample_2pf-$* > $@.part 2>&1; echo "exit $$?" >> $@.part; mv $@.part $@

build/crossings/%.log: venv netlists layout
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(firstword $(subst -, ,$*)) \
		--corner $(word 2,$(subst -, ,$*)) --samples 0 --out build/crossings/$* > $@.part 2>&1; \
		echo "exit $$?" >> $@.part; mv $@.part $@

# POWER-DOWN CASES
# Outside CI. The sleep deck at its four corners, then its limit cases: clk
# stopped high and low in sleep, the supply ramping with pd high, and the pd
# falling edge at four places in one clock period at slow_cold and fast_cold.
# Each case is one signoff sim run in its own folder, so `make -j2 pd-cases`
# runs two at a time. pd-table writes their figures into the design notes.
PD_CORNERS_COMMAND := signoff sim $(CONFIG) sleep
PD_CASE_clock_high := --corner fast_cold --at clock_stopped=1 --at clock_high=1
PD_CASE_clock_low := --corner fast_cold --at clock_stopped=1 --at clock_high=0
PD_CASE_ramp_high := --corner fast_cold --at pd_start=1
PD_FALLS := 2.7e-6 2.7125e-6 2.725e-6 2.7375e-6
$(foreach corner,slow_cold fast_cold,$(foreach fall,$(PD_FALLS),\
	$(eval PD_CASE_wake_$(corner)_$(fall) := --corner $(corner) --at pd_fall=$(fall))))
PD_CASES := clock_high clock_low ramp_high \
	$(foreach corner,slow_cold fast_cold,$(PD_FALLS:%=wake_$(corner)_%))
PD_RUNS := build/pd-cases/corners.log $(PD_CASES:%=build/pd-cases/%.log)

# A case away from tt misses average_power, which holds at tt alone, so the
# target shows the rows and leaves the judgement to pd-table.
pd-cases: $(PD_RUNS)
	@grep -H "^row" $(PD_RUNS)

build/pd-cases/corners.log: venv netlists layout
	@mkdir -p build/pd-cases
	$(PD_CORNERS_COMMAND) -j 1 --out build/pd-cases/corners > $@.part 2>&1; echo "exit $$?" >> $@.part; mv $@.part $@

build/pd-cases/%.log: venv netlists layout
	@mkdir -p build/pd-cases
	signoff sim $(CONFIG) sleep $(PD_CASE_$*) -j 1 --out build/pd-cases/$* > $@.part 2>&1; \
		echo "exit $$?" >> $@.part; mv $@.part $@

pd-table: venv
	$(PYTHON) doc/pd_table.py --runs build/pd-cases --doc doc/design.rst \
		--command "$(PD_CORNERS_COMMAND)" $(foreach case,$(PD_CASES),--case "$(case)=$(PD_CASE_$(case))")

# offset over 200 fixed seeds on the schematic, written into the design notes
OFFSET_SAMPLES := 200
OFFSET_JOBS ?= 2
OFFSET_COMMAND := signoff sim $(CONFIG) offset --corner tt --samples $(OFFSET_SAMPLES) --schematic

offset-record: venv netlists layout
	$(OFFSET_COMMAND) -j $(OFFSET_JOBS) --out build/offset-record
	$(PYTHON) measure/offset_record.py --dir build/offset-record/spec/offset --samples $(OFFSET_SAMPLES) \
		--doc doc/design.rst --command "$(OFFSET_COMMAND)"

# SAMPLE RECORDS
# The 2 pF sample deck at tt with 31 cycles in 128 samples, about four times
# the record of its sign-off row, written into the design notes
SAMPLE_2PF_COMMAND := signoff sim $(CONFIG) sample --corner tt --at rate=1 --at samples=128 --at cycles=31

sample-2pf-record: venv netlists layout
	$(SAMPLE_2PF_COMMAND) --out build/sample-2pf
	$(PYTHON) measure/sample_record.py --dir build/sample-2pf/spec/sample --doc doc/design.rst \
		--command "$(SAMPLE_2PF_COMMAND)"

# LOOP TRANSIENT
# Outside CI. The loop bench before its hold margin moved to .ac, both margins
# from one transient from power-up, at tt in both modes.
LOOP_TRANSIENT_RUN ?= build/loop-transient
LOOP_TRANSIENT_COMMAND := signoff sim $(CONFIG) loop_transient --corner tt --at rate=0,1

loop-transient: venv netlists layout
	$(LOOP_TRANSIENT_COMMAND) -j 2 --out $(LOOP_TRANSIENT_RUN)

# REAL-NUMBER MODEL
# Verilator's own makefiles carry no -march flag, and none is added here,
# because gcc 12.2 miscompiles under -march=native on some hosts.
MODEL := build/model/cattail_tb
MODEL_SOURCES := model/cattail.sv model/cattail_tb.cpp

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --cc --exe --build -j 2 --Mdir build/model/obj -o $(CURDIR)/$(MODEL) $(MODEL_SOURCES) \
		> build/model/build.log 2>&1 || { cat build/model/build.log; exit 1; }

# Outside CI. Both model benches at tt with the input near the top of each
# mode's band, at a frequency that no bench of the sign-off uses: 61 cycles in
# 128 samples (9.53 MHz) at 20 MS/s, and 15 in 32 (4.69 MHz) at 10 MS/s.
MODEL_EDGE_COMMAND := signoff sim $(CONFIG) model --corner tt --at cycles=61
MODEL_EDGE_2PF_COMMAND := signoff sim $(CONFIG) model_2pf --corner tt --at samples=32 --at cycles=15

model-edge: venv netlists layout
	$(MODEL_EDGE_COMMAND) --out build/model-edge
	$(MODEL_EDGE_2PF_COMMAND) --out build/model-edge-2pf

# The long record takes its parameters from the newer model bench run at tt,
# of the whole sign-off or of signoff sim. NOISE_RMS_V=... sets the noise of
# each held value and adds the SNR.
MODEL_PARAMS ?= $(firstword $(shell ls -t build/signoff/cattail/spec/model/tt/model.params \
	build/signoff/cattail.sim.model/spec/model/tt/model.params 2>/dev/null))
SPECTRUM_SAMPLES := 8192
SPECTRUM_CYCLES := 1983

spectrum: venv $(MODEL)
	@test -n "$(MODEL_PARAMS)" || { echo "no model.params of a model bench run at tt under build/signoff"; exit 1; }
	@echo "parameters from $(MODEL_PARAMS)"
	$(MODEL) --params $(MODEL_PARAMS) --out build/model/spectrum.txt --samples $(SPECTRUM_SAMPLES) \
		--cycles $(SPECTRUM_CYCLES) $(if $(NOISE_RMS_V),--noise-rms $(NOISE_RMS_V))
	$(PYTHON) measure/spectrum.py build/model/spectrum.txt --cycles $(SPECTRUM_CYCLES) $(if $(NOISE_RMS_V),--snr)

# README RESULTS
# The schematic figures beside those of the whole sign-off run on the drawn core
schematic-figures: venv netlists layout
	signoff sim $(CONFIG) track sample step loop power floor compare model model_2pf side sleep rate_change --schematic --out build/signoff/schematic

# SCHEMATIC_RUN= leaves the schematic columns out
SCHEMATIC_RUN ?= build/signoff/schematic
results-table: venv
	$(PYTHON) doc/results_table.py $(if $(SCHEMATIC_RUN),--schematic $(SCHEMATIC_RUN)/spec/values.csv) \
		--extracted build/signoff/cattail/spec/values.csv

# The device stress tables of the design review, from the sample and sleep
# runs of the last whole sign-off. RAIL_SOURCE names that run in the tables.
RAIL_SOURCE ?= the last whole sign-off run
rail-tables: venv
	$(PYTHON) doc/rail_table.py --run build/signoff/cattail/spec --source '$(RAIL_SOURCE)'

# DATASHEET
# Outside CI. hd3-sweep runs the track deck on the design and on the plain copy
# at five input frequencies, two ngspice runs at a time, on the extracted core
# at tt, and writes doc/hd3_sweep.csv. datasheet runs sample, step and loop at
# tt and noise at every corner and in the 2 pF mode at tt, then writes the PNG
# files in doc/ and the noise table of doc/datasheet.rst. datasheet-plots does
# the last step alone, from the runs named by DATASHEET_RUN, NOISE_RUN and
# NOISE_2PF_RUN, and their commands.
HD3_SWEEP_COMMAND := signoff sim $(CONFIG) hd3_sweep --corner tt
DATASHEET_RUN ?= build/datasheet
DATASHEET_COMMAND ?= signoff sim $(CONFIG) sample step loop --corner tt
NOISE_RUN ?= build/datasheet-noise
NOISE_COMMAND ?= signoff sim $(CONFIG) noise
NOISE_2PF_RUN ?= build/datasheet-noise-2pf
NOISE_2PF_COMMAND ?= signoff sim $(CONFIG) noise --corner tt --at rate=1

hd3-sweep: venv netlists layout
	$(HD3_SWEEP_COMMAND) --out build/hd3-sweep
	$(PYTHON) doc/datasheet_plots.py sweep-record --folder build/hd3-sweep/spec/hd3_sweep/tt \
		--command "$(HD3_SWEEP_COMMAND)"

datasheet: venv netlists layout
	$(DATASHEET_COMMAND) -j 2 --out $(DATASHEET_RUN)
	$(NOISE_COMMAND) -j 2 --out $(NOISE_RUN)
	$(NOISE_2PF_COMMAND) --out $(NOISE_2PF_RUN)
	$(MAKE) datasheet-plots

datasheet-plots: venv
	$(PYTHON) doc/datasheet_plots.py plots --run $(DATASHEET_RUN)/spec --command "$(DATASHEET_COMMAND)" \
		--noise-run $(NOISE_RUN)/spec --noise-command "$(NOISE_COMMAND)" \
		--noise-2pf-run $(NOISE_2PF_RUN)/spec --noise-2pf-command "$(NOISE_2PF_COMMAND)"

clean:
	rm -rf build
