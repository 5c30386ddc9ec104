PDK_ROOT ?= /opt/pdk
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl layout extracted sim modes threshold loop-terms crossings trim-agreement dac-step restart balun noise model-records datasheet-png test signoff check clean cal-bench cal-reset cal-flow

all: rtl

rtl: build/vq_cal build/vq_cal_synth.v build/vq_cal_cells.sp

# drawn blocks, from their klayout.db scripts
PYTHON_EXE ?= python3
LAYOUT_CELLS := vq_selector vq_polyphase

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/vq_layout.py
	mkdir -p build/gds
	$(PYTHON_EXE) $< $@

# Magic's capacitance-only extraction with each transistor's parallel fingers as one instance,
# the netlist that the configurations simulate (their extracted keys)
extracted: $(LAYOUT_CELLS:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds cir/%.sp scripts/merge_fingers.py
	signoff extract layout/extract.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# the clock-gate cell comes from the kit's own Verilog model
build/vq_cal: rtl/vq_cal.sv
	mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s vq_cal -o $@ \
		$(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v $<

# gate-level netlist of the logic for the pd bench and its leakage, mapped as the flow's synthesis
# maps it: no lpflow or probe cells, constants from a conb tie cell, a buffer between joined ports
SYNTH_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

build/vq_cal_synth.v build/vq_cal_synth.json &: rtl/vq_cal.sv
	mkdir -p build
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(SYNTH_LIB); read_slang $< --top vq_cal; \
		synth -top vq_cal -flatten; dfflibmap $(DONT_USE) -liberty $(SYNTH_LIB); \
		abc $(DONT_USE) -liberty $(SYNTH_LIB); setundef -zero; splitnets; opt_clean -purge; \
		hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		insbuf -buf sky130_fd_sc_hd__buf_4 A X; rename -enumerate; check -assert -mapped; \
		write_verilog -noattr -noexpr build/vq_cal_synth.v; write_json build/vq_cal_synth.json"

build/vq_cal_cells.sp: build/vq_cal_synth.json scripts/gate_netlist_spice.py
	$(PYTHON) scripts/gate_netlist_spice.py $< --cells $(CELL_SPICE) --out $@

IVERILOG_CELLS = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0 \
	$(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v

build/vq_cal_tb: rtl/vq_cal.sv tb/vq_cal_tb.sv
	mkdir -p build
	$(IVERILOG_CELLS) -s vq_cal_tb -o $@ rtl/vq_cal.sv tb/vq_cal_tb.sv

build/vq_cal_reset_tb: rtl/vq_cal.sv tb/vq_cal_reset_tb.sv
	mkdir -p build
	$(IVERILOG_CELLS) -s vq_cal_reset_tb -o $@ rtl/vq_cal.sv tb/vq_cal_reset_tb.sv

cal-bench: build/vq_cal_tb
	vvp -n $<

cal-reset: build/vq_cal_reset_tb
	vvp -n $<

cal-flow:
	scripts/cal_flow.sh

sim: rtl layout extracted
	signoff sim signoff/modulator.toml wake --corner $(CORNER) --samples 0

# mode changes on transistors at tt, about 20 CPU minutes, outside CI
modes: rtl layout extracted
	signoff sim signoff/modulator.toml modes --corner tt

# the comparator's threshold in the loop at the four corners, without mismatch and with CI's
# three samples, outside CI (no row reads it)
SIGNOFF_CORNERS := tt,ss_hot,ss_cold,ff_cold

threshold: rtl layout extracted
	signoff sim signoff/modulator.toml threshold --corner $(SIGNOFF_CORNERS) --samples 0 --out build/threshold/plain
	signoff sim signoff/modulator.toml threshold --corner $(SIGNOFF_CORNERS) --samples 3 --out build/threshold/samples

# the loop's error terms and the signal levels per corner from the last sign-off run and make threshold
loop-terms:
	$(PYTHON) scripts/loop_terms.py build/signoff/modulator/spec \
		--threshold build/threshold/plain/spec/threshold build/threshold/samples/spec/threshold
	$(PYTHON) scripts/level_table.py build/signoff/modulator/spec/openloop

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := openloop trim threshold offset s22 startup
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ff_hot_low_supply_rc_low ss_hot_high_supply ss_hot_rc_low ff_cold_rc_high

crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)

# one bench at a time in its own run folder, so runs of different benches can go in parallel
build/crossings/%.log: rtl layout extracted
	mkdir -p build/crossings
	rm -f $@.partial
	for corner in $(CROSSINGS); do \
		signoff sim bench/crossings.toml $* --corner $$corner --samples 0 >> $@.partial 2>&1 \
			|| echo "crossing run failed: $* $$corner" >> $@.partial; \
	done
	mv $@.partial $@

# the stepping trim bench against one steady-state transient per code at tt, outside CI
trim-agreement: rtl layout extracted
	mkdir -p build/agreement
	signoff sim bench/outside.toml trim --corner tt --samples 0 > build/agreement/trim.log 2>&1
	signoff sim bench/outside.toml trim_steady --corner tt --samples 0 > build/agreement/trim_steady.log 2>&1
	cat build/agreement/trim.log build/agreement/trim_steady.log

# the trim dac's step response at ss_cold, outside CI
dac-step: rtl layout extracted
	signoff sim bench/outside.toml dac_step --corner ss_cold --samples 0

# the reference and the string after en low and pd high of 2 ns to 5 us at the four corners, outside CI
restart:
	signoff sim bench/outside.toml restart --corner $(SIGNOFF_CORNERS) --samples 0 -j 4 --out build/restart
	@for corner in tt ss_hot ss_cold ff_cold; do echo "$$corner:"; cat build/restart/spec/restart/$$corner/post.log; done

# the balun under the carrier at the four corners, outside CI
balun: layout extracted
	signoff sim bench/outside.toml balun --corner $(SIGNOFF_CORNERS) --samples 0 -j 2 --out build/balun

# comparator and low-pass noise floor from .noise at the four corners, outside CI
noise:
	signoff sim bench/outside.toml noise --corner $(SIGNOFF_CORNERS) --samples 0 -j 2 --out build/noise

# the model's records: the model bench at each corner, then mismatch seeds, EVM and the band, outside CI
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

model-records: rtl layout extracted
	signoff sim signoff/modulator.toml model --corner $(SIGNOFF_CORNERS) --samples 0 -j 4 --out build/model_records \
		|| echo "a model run failed or missed its row; records.py counts a missing fit file as a failure"
	$(PYTHON) model/records.py $(MODEL_CORNERS:%=build/model_records/spec/model/%) \
		--generated-by "make model-records" --out doc/model/records.json

# generated pictures of the drawn blocks for the datasheet
datasheet-png: layout
	$(PYTHON) scripts/layout_png.py

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each to its own verdict; the drawn blocks' own configurations
# run on two cores beside the modulator rather than after it
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/modulator.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
SIDE_CORES ?= 2

signoff: rtl layout extracted
	@mkdir -p build/logs
	@rm -f $(SIDE_CONFIGS:signoff/%.toml=build/logs/%.log) $(SIDE_CONFIGS:signoff/%.toml=build/logs/%.status)
	@status=0; \
	for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run -j $(SIDE_CORES) $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	signoff run $(MAIN_CONFIG) || status=1; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	exit $$status

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
