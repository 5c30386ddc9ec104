PDK_ROOT ?= /opt/pdk
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl layout extracted sim modes threshold crossings trim-agreement dac-step test signoff check clean cal-bench cal-reset cal-flow

all: rtl

rtl: build/vq_cal build/vq_cal_synth.v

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

# gate-level netlist for the Liberty leakage estimate of the pd bench
LEAKAGE_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

build/vq_cal_synth.v: rtl/vq_cal.sv
	mkdir -p build
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(LEAKAGE_LIB); read_slang $< --top vq_cal; \
		synth -top vq_cal -flatten; dfflibmap -liberty $(LEAKAGE_LIB); \
		abc -liberty $(LEAKAGE_LIB); opt_clean -purge; write_verilog -noattr -noexpr $@"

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

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := openloop trim threshold offset s22 startup
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_hot_high_supply ss_hot_rc_low ff_cold_rc_high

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
