# WHELO build and checks
SHELL := /bin/bash
CELLS := whelo_bias whelo_dac whelo_core whelo_div16 whelo_core_stage whelo_core_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists model lo check test-measure signoff clean design-benches crossings layout plot datasheet-plots wiring iq-draws
.DELETE_ON_ERROR:

all: netlists model

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no subcircuit $*" >&2; rm -f $@; exit 1; }

clean:
	rm -rf build

# Verilog-A DCO, loaded by every simulation through [spice] osdi in signoff/whelo.toml
MODEL := build/model/whelo_dco.osdi

model: $(MODEL)

$(MODEL): model/whelo_dco.va
	@mkdir -p build/model
	openvaf $< -o $@

# drawn core: Magic runs the script, which writes the cells and the GDS under build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/whelo_core.gds

build/layout/whelo_core.gds: layout/whelo_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	$(MAGIC) layout/whelo_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { grep -i error build/layout/magic.log >&2; echo "error: Magic wrote no $@" >&2; exit 1; }

# picture of the drawn core for the design notes
plot: doc/whelo_core_layout.png

doc/whelo_core_layout.png: build/layout/whelo_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# main job: the macro at typical, with the code search's steps shown from the bench's log as it runs
LO_OUT := build/lo
# signoff sim exits 1 on any missed row; the job ends with status 0 when the macro ran and every miss is listed
lo: netlists layout model
	@rm -rf $(LO_OUT) $(LO_OUT).txt
	@signoff sim signoff/whelo.toml lo --corner tt --out $(LO_OUT) > $(LO_OUT).txt 2>&1 & sim=$$!; \
	  tail -F -n +1 --pid=$$sim $(LO_OUT)/spec/lo/tt/command.log 2>/dev/null | grep --line-buffered '^lo: '; \
	  wait $$sim; status=$$?; cat $(LO_OUT).txt; \
	  [ $$status -eq 0 ] || tclsh bench/listed_misses.tcl $(LO_OUT).txt signoff/pending whelo

# tests of the measurement package, then every configuration
check: netlists test-measure signoff

test-measure:
	tclsh tests/run.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout model
	@echo "Open items (signoff/pending):"; sed '/^#/d' signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# design benches, recorded under runs/: review findings R1 and R3, then single blocks
DESIGN_BENCHES := stage_dc bias_wake
BLOCK_BENCHES := div16 core_ring core_start

design-benches: netlists layout model
	@mkdir -p runs
	@{ echo "# signoff sim of the design benches at every corner, written by make design-benches"; \
	  status=0; \
	  for bench in $(DESIGN_BENCHES); do signoff sim signoff/whelo.toml $$bench || status=1; done; \
	  for bench in $(BLOCK_BENCHES); do signoff sim bench/design.toml $$bench || status=1; done; \
	  exit $$status; } 2>&1 | tee runs/design_benches.txt; exit $${PIPESTATUS[0]}

# the wiring bench at both ends of the kit's wiring spread, recorded under runs/: code 127 on a slow die with
# the maximum wiring, and code 0 and the largest step of dco at ff_hot (code 6 to 7) on a fast die with the minimum
wiring: netlists layout model
	@mkdir -p runs
	@{ echo "# signoff sim of the wiring bench, written by make wiring at commit $$(git rev-parse --short HEAD)"; \
	  echo "# Each run is judged against range_top_wiring, which is written for code 127 at ss_cold, so the"; \
	  echo "# ff_hot runs at codes 0 and 1 read as missed there; their bounds are range_low, code_step"; \
	  echo "# and bottom_code_budget (code 0 at most 800 MHz)."; \
	  status=0; \
	  signoff sim signoff/whelo.toml wiring --corner ss_cold --at wiring=1 --at code=127 -j 1 --out build/wiring/max || status=1; \
	  signoff sim signoff/whelo.toml wiring --corner ff_hot --at wiring=-1 --at code=0,1 -j 2 --out build/wiring/min || status=1; \
	  exit $$status; } 2>&1 | tee runs/wiring.txt; exit $${PIPESTATUS[0]}

# every row of the iq bench on two mismatch draws besides the sign-off's own, recorded under runs/
IQ_SEEDS := 2 3

iq-draws: netlists layout model
	@mkdir -p runs
	@{ echo "# signoff sim of the iq bench on the draws $(IQ_SEEDS), written by make iq-draws at commit $$(git rev-parse --short HEAD)"; \
	  status=0; \
	  for seed in $(IQ_SEEDS); do \
	    signoff sim signoff/whelo.toml iq --seed $$seed -j $$(nproc) --out build/iq_draws/$$seed || status=1; \
	  done; \
	  exit $$status; } 2>&1 | tee runs/iq_draws.txt; exit $${PIPESTATUS[0]}

# each block's shortest bench at the supply, temperature and passive crossings, recorded under runs/
crossings: netlists layout model
	tclsh bench/crossings.tcl

# datasheet plots from their own runs: dco at each corner in turn with three of its runs at once, then lo
# at ss_cold beside the iq mismatch run, never more than three simulations at once
PLOTS := build/plots
PLOT_SIM := signoff sim signoff/whelo.toml

# signoff sim exits 1 on a missed row as on a failed run, so every run's exit status and printout are
# kept, and doc/plots.py tells the two apart.
datasheet-plots: netlists layout model
	@rm -rf $(PLOTS) && mkdir -p $(PLOTS)
	@git rev-parse --short HEAD > $(PLOTS)/commit
	@git status --porcelain --untracked-files=no > $(PLOTS)/changes
	@simulate() { name=$$1; shift; command="$(PLOT_SIM) $$* --out $(PLOTS)/$$name"; \
	  echo "$$command" | tee $(PLOTS)/$$name.command; start=$$(date +%s); \
	  $$command > $(PLOTS)/$$name.out 2>&1; echo "$$? $$(( $$(date +%s) - start ))" > $(PLOTS)/$$name.status; }; \
	  export WHELO_JOBS=3; \
	  simulate dco_tt dco --corner tt -j 1; \
	  simulate dco_ss_cold dco --corner ss_cold -j 1; \
	  simulate dco_ff_hot dco --corner ff_hot -j 1; \
	  simulate lo_ss_cold lo --corner ss_cold -j 1 & \
	  simulate iq_tt iq --corner tt --samples 20 -j 2 & \
	  wait
	python3 doc/plots.py $(PLOTS)
