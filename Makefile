PYTHON ?= python3
CORNER ?= tt
BITS ?= 1000000
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

SCHEMATICS := $(wildcard cells/*.sch)
RTL := $(wildcard rtl/*.sv)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlist channel synth lane cal model test clean lane-step crossed replica-mismatch overspeed

all: netlist channel synth

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

channel: build/channel/channel.spice

build/channel/channel.spice: channel/backplane.toml romux/channel.py
	$(PYTHON) -m romux.channel --spice $@

# every flop with an asynchronous reset and no latch, in yosys's generic cells
SYNTH_SCRIPT = read_slang $(RTL) --top romux_logic; synth -top romux_logic; check -assert; \
  select -assert-none t:$$_DLATCH* t:$$_DLATCHSR* t:$$_SR_*; \
  select -assert-none t:$$_DFF_?_ t:$$_DFFE_??_ t:$$_SDFF*; write_json $@

synth: build/synth/romux_logic.json

build/synth/romux_logic.json: $(RTL)
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p '$(SYNTH_SCRIPT)'

cal:
	$(PYTHON) -m dv.bench --folder build/logic

lane:
	@$(PYTHON) -m romux.corners $(CORNER) > /dev/null
	@$(MAKE) --no-print-directory all
	$(PYTHON) -m romux.lane --corner $(CORNER) --eye build/lane/$(CORNER)/eye.png

model:
	@$(PYTHON) -m romux.corners $(CORNER) > /dev/null
	@$(MAKE) --no-print-directory netlist
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m romux.model --corner $(CORNER) --bits $(BITS)

test: all
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

lane-step: all
	$(PYTHON) -m romux.step_check --corner tt --run

crossed: all
	$(PYTHON) -m romux.crossed --jobs 4

replica-mismatch: netlist
	$(PYTHON) -m romux.replica_mismatch --table doc/replica_mismatch.rst

overspeed: all
	$(PYTHON) -m romux.overspeed --jobs 4
