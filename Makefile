# cattail build: netlists from the xschem cells, tests, sign-off

PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := input_stage input_stage_plain folded_cascode bias bootstrap_switch
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG := signoff/cattail.toml
PYTHON ?= python3

.PHONY: all netlists test signoff main offset-record clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

main: netlists
	signoff sim $(CONFIG) sample --corner tt

# offset over 200 fixed seeds, written into the design notes
OFFSET_SAMPLES := 200
OFFSET_JOBS ?= 2
OFFSET_COMMAND := signoff sim $(CONFIG) offset --corner tt --samples $(OFFSET_SAMPLES)

offset-record: netlists
	$(OFFSET_COMMAND) -j $(OFFSET_JOBS) --out build/offset-record
	$(PYTHON) measure/offset_record.py --dir build/offset-record/spec/offset --samples $(OFFSET_SAMPLES) \
		--doc doc/design.rst --command "$(OFFSET_COMMAND)"

clean:
	rm -rf build
