# Mulra build

CELLS := lna_core lna_passives bias_trim replica_pair replica_bias strongarm
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
RTL_DIR := build/rtl
LAYOUTS := lna_core replica_pair
GDS_DIR := build/gds
OWN_DIR := build/extracted_own
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PDK := ihp-sg13g2

.PHONY: all netlists logic logic-test flow layout extract-own rules current-density pictures plots run test \
	clean sizing test-sizing schematics-check mismatch-breakdown model-params model-sweeps datasheet-table \
	trim-range
.NOTPARALLEL:

all: netlists logic layout extract-own

netlists: $(CELLS:%=$(NETLIST_DIR)/%.spice)

# Netlist one leaf cell as a subcircuit
$(NETLIST_DIR)/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETLIST_DIR)) $< >$(NETLIST_DIR)/$*.log 2>&1 \
	  || { cat $(NETLIST_DIR)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* holds no subcircuit $*"; rm -f $@; exit 1; }

logic: $(RTL_DIR)/mulra_cal_cosim.vvp

# Compile the logic for ngspice d_cosim (Icarus)
$(RTL_DIR)/mulra_cal_cosim.vvp: rtl/mulra_cal.sv rtl/mulra_cal_cosim.sv
	@mkdir -p $(RTL_DIR)
	iverilog -g2012 -o $@ $^

# Testbench of the calibration logic around the sense path's model, and the reset test
logic-test:
	bash tb/logic.sh

# Calibration logic through the stock OpenROAD flow into build/flow, with its slacks and route violations
flow:
	bash flow/run.sh

# The whole circuit and the noise bench at tt: code, done cycles, gain, gm error, power, noise figure
run: all
	signoff sim signoff/mulra.toml whole noise --corner tt --samples 0

# Check that the committed schematics are the writer's output
schematics-check:
	@rm -rf build/schematics && mkdir -p build/schematics
	@python3 cells/make_schematics.py build/schematics >/dev/null
	@for file in build/schematics/*; do cmp -s $$file cells/$$(basename $$file) \
	  || { echo "cells/$$(basename $$file) differs from cells/make_schematics.py's output"; exit 1; }; done
	@echo "schematics: every leaf cell matches cells/make_schematics.py"

layout: $(LAYOUTS:%=$(GDS_DIR)/%.gds)

# Draw one cell with Magic and the kit's device generators
$(GDS_DIR)/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(GDS_DIR)
	@echo "drawing $*"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(GDS_DIR)/$*.log 2>&1 \
	  || { tail -20 $(GDS_DIR)/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(GDS_DIR)/$*.log; echo "magic wrote no $@"; exit 1; }
	@$(PYTHON_EXE) layout/extblock.py $@

extract-own: $(OWN_DIR)/lna_core.spice $(OWN_DIR)/replica_pair.spice

# Extract lna_core with Magic and merge the fingers of each drawn instance
$(OWN_DIR)/lna_core.spice: $(GDS_DIR)/lna_core.gds $(NETLIST_DIR)/lna_core.spice layout/extract_lna_core.tcl layout/merge_fingers.py
	@mkdir -p $(OWN_DIR)
	@rm -f $(OWN_DIR)/lna_core_flat.ext $(OWN_DIR)/lna_core.instances
	@echo "extracting lna_core"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_lna_core.tcl </dev/null >$(OWN_DIR)/extract.log 2>&1 \
	  || { tail -20 $(OWN_DIR)/extract.log; exit 1; }
	@grep -q '^wrote $(OWN_DIR)/lna_core_flat.ext' $(OWN_DIR)/extract.log || { tail -20 $(OWN_DIR)/extract.log; echo "magic stopped early"; exit 1; }
	@python3 layout/merge_fingers.py $(OWN_DIR)/lna_core_flat.ext $(OWN_DIR)/lna_core.instances $(NETLIST_DIR)/lna_core.spice $@

# Extract replica_pair the same way, with its idle dummies left out
$(OWN_DIR)/replica_pair.spice: $(GDS_DIR)/replica_pair.gds $(NETLIST_DIR)/replica_pair.spice layout/extract_replica_pair.tcl layout/merge_fingers.py
	@mkdir -p $(OWN_DIR)
	@rm -f $(OWN_DIR)/replica_pair_flat.ext $(OWN_DIR)/replica_pair.instances
	@echo "extracting replica_pair"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_replica_pair.tcl </dev/null >$(OWN_DIR)/extract_replica_pair.log 2>&1 \
	  || { tail -20 $(OWN_DIR)/extract_replica_pair.log; exit 1; }
	@grep -q '^wrote $(OWN_DIR)/replica_pair_flat.ext' $(OWN_DIR)/extract_replica_pair.log || { tail -20 $(OWN_DIR)/extract_replica_pair.log; echo "magic stopped early"; exit 1; }
	@python3 layout/merge_fingers.py $(OWN_DIR)/replica_pair_flat.ext $(OWN_DIR)/replica_pair.instances $(NETLIST_DIR)/replica_pair.spice $@ --cell replica_pair

# Latch-up and wide-metal spacing, measured by the own script
rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS:%=$(GDS_DIR)/%.gds)

# Metal current density of the drawn paths against the kit's limits, by the own script
current-density: layout
	$(PYTHON_EXE) layout/current_density.py $(LAYOUTS:%=$(GDS_DIR)/%.gds)

# Layout pictures for the documents
pictures: layout
	klayout -zz -r layout/render.py

# Datasheet curves from signoff runs of the RF, bypass and model benches at four corners and the whole and
# modes benches at tt. The script takes rf, calibration, model or modes to make some of them.
plots: all
	python3 doc/plots/make_plots.py

# Each step prints its wall, user and system time
TIMED := bash tests/timed.sh

test:
	@$(TIMED) reference bash tests/reference_time.sh
	@$(TIMED) build $(MAKE) --no-print-directory all schematics-check
	@echo "open items (signoff/pending):"; cat signoff/pending
	@$(TIMED) tests sh -c 'set -e; \
	  python3 tests/test_measures.py; python3 tests/test_model.py; python3 tests/test_sizing.py; \
	  python3 tests/test_merge_fingers.py; $(PYTHON_EXE) tests/test_rules.py; \
	  $(PYTHON_EXE) layout/rules.py $(LAYOUTS:%=$(GDS_DIR)/%.gds); \
	  $(PYTHON_EXE) tests/test_current_density.py; \
	  $(PYTHON_EXE) layout/current_density.py $(LAYOUTS:%=$(GDS_DIR)/%.gds)'
	@status=0; \
	  for config in $(LAYOUTS:%=signoff/%.toml) signoff/mulra.toml signoff/crossings.toml; do \
	    $(TIMED) "signoff run $$config" signoff run $$config || status=$$?; done; \
	  python3 tests/bench_times.py; exit $$status

# Shortest bench of each block at the four crossings, and the whole circuit at the first two.
# Each bench runs its corners in turn, beside the other benches; logs in build/crossings/.
CROSSINGS := ff_hot_low ss_cold_high ff_high_r ss_low_r
crossings: all
	@mkdir -p build/crossings
	@for bench in ac replica comparator cm_loop first_decision bypass bypass_iip3 modes; do \
	  ( for corner in $(CROSSINGS); do \
	      signoff sim signoff/crossings.toml $$bench --corner $$corner --samples 0; done \
	    >build/crossings/$$bench.log 2>&1 ) & done; \
	  ( for corner in ff_hot_low ss_cold_high; do \
	      signoff sim signoff/crossings.toml whole --corner $$corner --samples 0; done \
	    >build/crossings/whole.log 2>&1 ) & wait
	@grep -h -E "^(ac|replica|comparator|cm_loop|first_decision|bypass|bypass_iip3|modes|whole) [a-z_]+:|^row " build/crossings/*.log

# Trim search and replica at every combination of process, passives, supply and temperature,
# two runs at once; logs in build/trim_range/. CI does not run it.
trim-range: all
	bash benches/trim_range.sh

# The gm_sigma samples at tt with mismatch on one block at a time, in copies under build/mismatch/
mismatch-breakdown: all
	bash benches/mismatch_breakdown.sh

# Model parameters from the model bench at tt, committed as model/model_tt.params
model-params: all
	signoff sim signoff/mulra.toml model --corner tt --samples 0
	cp build/signoff/mulra.sim.model/spec/model/tt/model.params model/model_tt.params

# Model alone: gain, noise figure and held code over the trim range and 1,000 seeded
# calibration draws. The replica's 3.1% and the comparator's 2.5 mV add to the 4% gm sigma
# of the whole bench's 30 samples at tt.
model-sweeps:
	@mkdir -p build/model
	iverilog -g2012 -s mulra_model -o build/model/mulra_model.vvp rtl/mulra_cal.sv model/mulra_sense.sv model/mulra_model.sv
	vvp -n build/model/mulra_model.vvp +params=model/model_tt.params +noise_seed=1 +sweep_codes \
	  +draws=1000 +seed=2440 +offset_sigma_mv=2.5 +gm_sigma=0.031 >build/model/sweeps.log
	@grep -v "^draw " build/model/sweeps.log

# Datasheet table from the last `signoff run signoff/mulra.toml` (make test); RUN names that run
datasheet-table:
	python3 doc/datasheet_rows.py build/signoff/mulra/spec/values.csv "$(RUN)" doc/datasheet_rows.rst

# Fit sg13_lv_nmos at tt and size the LNA core, free and at the width and current that calibration holds
sizing:
	python3 sizing/size_lna.py --corner tt --held 128 4.27

test-sizing:
	python3 tests/test_sizing.py

clean:
	rm -rf build
