PYTHON ?= python3
CORNER ?= tt
BITS ?= 1000000
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

SCHEMATICS := $(wildcard cells/*.sch)
RTL := $(wildcard rtl/*.sv)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlist channel synth layout flow latch-timing lane cal model test clean lane-step crossed \
  replica-mismatch overspeed datasheet idle-slice ci-cost

# what the simulations need; the logic's flow is only for its own bench
SIMULATED := netlist channel synth layout

all: $(SIMULATED) flow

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

# full-rate stage, drawn in magic and matched in netgen against the hand-written netlist
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
PYTHON_EXE ?= python3
STAGE_LEAVES := inv nor2 selector4 output_flop flop

layout: build/layout/lvs.out doc/fullrate_stage_layout.png

build/layout/fullrate_stage.gds: layout/fullrate_stage.tcl layout/gates.tcl layout/flops.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/fullrate_stage.tcl < /dev/null > draw.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/draw.log; echo "no layout written, see build/layout/draw.log"; exit 1; }
	@for cell in $(STAGE_LEAVES); do test -s build/layout/$$cell.gds || { echo "no layout of $$cell"; exit 1; }; done

build/layout/fullrate_stage.spice: build/layout/fullrate_stage.gds layout/extract.tcl
	rm -f $@ build/layout/fullrate_stage_lvs.spice build/layout/output_flop.spice
	cd build/layout && $(MAGIC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1
	@test -s $@ -a -s build/layout/fullrate_stage_lvs.spice -a -s build/layout/output_flop.spice || \
	  { tail -n 20 build/layout/extract.log; exit 1; }

# netgen exits 0 on a mismatch, so its report decides
build/layout/lvs.out: build/layout/fullrate_stage.spice spice/fullrate_stage.spice $(STAGE_LEAVES:%=build/xschem/%.spice)
	cat $(STAGE_LEAVES:%=build/xschem/%.spice) spice/fullrate_stage.spice > build/layout/schematic.spice
	rm -f $@
	cd build/layout && netgen -batch lvs "fullrate_stage_lvs.spice fullrate_stage" \
	  "schematic.spice fullrate_stage" $(NETGEN_SETUP) lvs.report > netgen.log 2>&1
	@grep -q "Final result: Circuits match uniquely" build/layout/lvs.report && \
	  ! grep -q "property errors" build/layout/lvs.report || \
	  { grep -i -A3 "mismatch\|do not match\|property errors\|final result" build/layout/lvs.report | head -n 40; exit 1; }
	cp build/layout/lvs.report $@

doc/fullrate_stage_layout.png: build/layout/fullrate_stage.gds layout/image.py
	$(PYTHON_EXE) layout/image.py $< $@

# logic through the stock OpenROAD flow, every output under build/flow; the outer make's variables are
# kept from the flow's own make, which has a CORNER of its own
FLOW_WORK := $(CURDIR)/build/flow
FLOW_MAKE := env -u MAKEFLAGS -u MFLAGS make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk \
  WORK_HOME=$(FLOW_WORK) RESULTS_DIR=$(FLOW_WORK)/results LOG_DIR=$(FLOW_WORK)/logs \
  REPORTS_DIR=$(FLOW_WORK)/reports OBJECTS_DIR=$(FLOW_WORK)/objects

flow: build/flow/results/6_final.odb

build/flow/results/6_final.odb: $(RTL) flow/config.mk flow/romux_logic.sdc flow/mux16to4_timing.sdc flow/post_cts.tcl \
  flow/pre_global_route.tcl flow/pre_detail_route.tcl
	rm -rf build/flow
	@mkdir -p build/flow
	/usr/bin/time -f "%e s wall, %U s user, %S s system" -o build/flow/time.txt $(FLOW_MAKE) finish > build/flow/flow.log 2>&1 || \
	  { tail -n 30 build/flow/flow.log; exit 1; }
	@test -s $@ -a -s build/flow/results/6_final.spef || { echo "no routed result, see build/flow/flow.log"; exit 1; }
	@echo "flow: $$(cat build/flow/time.txt)"

# setup and hold of mux16to4's inputs, written into the flow's constraints
latch-timing: netlist
	$(PYTHON) -m romux.latch_timing --jobs 3 --write

cal:
	$(PYTHON) -m dv.bench --folder build/logic

# lane and model run as signoff's own benches, on its extraction and model header, so that they give the
# sign-off run's figures at that corner
# signoff sim also exits 1 on a missed row, so the bench's log is printed first and its status kept after
LANE_RUN = build/lane/$(CORNER)/spec/lane/$(CORNER)

lane:
	@$(PYTHON) -m romux.corners $(CORNER) > /dev/null
	@$(MAKE) --no-print-directory $(SIMULATED)
	signoff sim signoff/romux.toml lane --corner $(CORNER) --out build/lane/$(CORNER); status=$$?; \
	  $(PYTHON) -m romux.bench_figures build/lane/$(CORNER) lane $(CORNER) bits_sent bits_compared errors \
	  eye_height_mv eye_width_ui && cp $(LANE_RUN)/eye.png build/lane/$(CORNER)/eye.png && exit $$status

model:
	@$(PYTHON) -m romux.corners $(CORNER) > /dev/null
	@$(MAKE) --no-print-directory netlist layout
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 signoff sim signoff/romux.toml model --corner $(CORNER) \
	  --out build/model/$(CORNER) -D bits=$(BITS); status=$$?; \
	  $(PYTHON) -m romux.bench_figures build/model/$(CORNER) model $(CORNER) eye_height_mv log10_ber \
	  noise_mv_rms rj_ps_rms bits && exit $$status

# signoff empties a configuration's run folder, so the commit taken before the run is moved in after it,
# and its -j is written beside it for make ci-cost
# the full-rate stage's configuration is short, so it runs on one core beside the slice's, whose planted
# faults each get a quarter of its cores
CORES := $(shell nproc)
SIGNOFF_CORES = $$(case $$name in fullrate_stage) echo 1;; *) echo $(CORES);; esac)
SIGNOFF_RUN = name=$$(basename $$config .toml); \
  $(PYTHON) -m romux.datasheet --stamp build/signoff/$$name.commit || exit 1; \
  signoff run $$config -j $(SIGNOFF_CORES); status=$$?; \
  mv build/signoff/$$name.commit build/signoff/$$name/commit.txt || exit 1; \
  echo $(SIGNOFF_CORES) > build/signoff/$$name/cores.txt || exit 1; \
  [ $$status -eq 0 ] || failed=1

# every configuration runs at once, and the logic's flow is built beside them from the start; the flow
# bench takes the same lock before it times the flow, and pytest reads it after
test: $(SIMULATED)
	@mkdir -p build/signoff
	( flock build/flow.lock $(MAKE) --no-print-directory flow > build/flow.make.log 2>&1 ) & flow=$$!; \
	failed=0; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( failed=0; $(SIGNOFF_RUN); exit $$failed ) > build/signoff/$$name.out 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	wait $$flow || tail -n 30 build/flow.make.log; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  cat build/signoff/$$(basename $$config .toml).out; \
	done; \
	[ $$failed -eq 0 ]
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m romux.datasheet --out build/datasheet/datasheet.md

clean:
	rm -rf build

# the lane at tt again at a 2.5 ps maximum step
lane-step:
	@$(MAKE) --no-print-directory lane CORNER=tt
	$(PYTHON) -m romux.step_check --corner tt --run --folder build/lane/tt/spec/lane/tt

crossed: $(SIMULATED)
	$(PYTHON) -m romux.crossed --jobs 4

replica-mismatch: netlist
	$(PYTHON) -m romux.replica_mismatch --table doc/replica_mismatch.rst

overspeed: $(SIMULATED)
	$(PYTHON) -m romux.overspeed --jobs 4

# from the last signoff run in build/signoff, with the commit that `make test` recorded beside it
datasheet: layout doc/channel_loss.png
	$(PYTHON) -m romux.datasheet

# CI's cost in lane UI from the last signoff run in build/signoff; CI_TIME names a file with
# /usr/bin/time's output for .ci/run, which adds CI's total
ci-cost:
	$(PYTHON) -m romux.ci_cost build/signoff $(if $(CI_TIME),--ci-time $(CI_TIME))

doc/channel_loss.png: channel/backplane.toml romux/channel.py
	$(PYTHON) -m romux.channel --plot $@

idle-slice: $(SIMULATED)
	$(PYTHON) -m romux.idle_slice --jobs 3
