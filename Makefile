# ---------------------------------------------------------------------------
# Makefile   Ampladd build and test targets
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := bias_gen in_steer conveyor ladder_pair trim_dac sum_mirror cur_comp
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

.PHONY: all netlists rtl benches test main signoff clean rounding weight ramp_1ms ramp_record \
        crossings crossings_blocks crossings_rout crossings_cal crossings_record

all: netlists rtl benches

# Leaf netlists
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }

# Calibration logic for d_cosim
rtl: $(BUILD)/rtl/cal_fsm.vvp

$(BUILD)/rtl/cal_fsm.vvp: rtl/cal_fsm.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

clean:
	rm -rf $(BUILD)

# Loop-broken copies for the stability benches
benches: $(BUILD)/bench/ampladd_core_loop.spice $(BUILD)/bench/regloop_core.spice

# Conveyor loop opened at the X pin of in_steer. Both return paths pass it:
# through the T-switch and XMS4 to SENSE, and through the pin and the sensor
# into VCM. At SENSE the VCM path would stay closed around the probe.
$(BUILD)/bench/ampladd_core_loop.spice: spice/ampladd_core.spice scripts/break_loop.py Makefile
	@mkdir -p $(BUILD)/bench
	python3 -m scripts.break_loop $< ampladd_core xsteer X $@

# Regulation loops of sum_mirror opened at the FB pin of each reg_amp, which
# every feedback path of a loop passes. FB shares its net with the CC pin, so
# the pin is named. At the PMOS gate the loop through the amplifier and the
# Miller capacitor would stay closed around the probe.
$(BUILD)/bench/regloop_core.spice: $(BUILD)/xschem/sum_mirror.spice spice/ampladd_core.spice scripts/break_loop.py scripts/regloop_core.py
	@mkdir -p $(BUILD)/bench
	python3 -m scripts.break_loop $< sum_mirror \
	  XAMP_SA:FB S_A XAMP_SB:FB S_B XAMP_DA:FB D_A XAMP_DB:FB D_B $(BUILD)/bench/regloop_sum.spice
	python3 -m scripts.regloop_core spice/ampladd_core.spice $(BUILD)/bench/regloop_sum.spice core_regloop $@
	@echo '* reg_amp as in $<' >> $@
	sed -n '/^\.subckt reg_amp /,/^\.ends/p' $< >> $@
	@grep -q '^\.subckt reg_amp ' $@ || { echo "$@: no reg_amp"; rm -f $@; exit 1; }

# Trim search rounding over an offset sweep (review finding 6)
rounding: $(BUILD)/rtl/tb_rounding.vvp
	vvp -n $< | tee $(BUILD)/rtl/rounding.log
	@grep -q '^rounding failures = 0$$' $(BUILD)/rtl/rounding.log

$(BUILD)/rtl/tb_rounding.vvp: rtl/cal_fsm.sv tests/rtl/tb_rounding.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

# Weight changes at the clock edge, tied reset and restarted search
weight: $(BUILD)/rtl/tb_weight.vvp
	vvp -n $< | tee $(BUILD)/rtl/weight.log
	@grep -q '^weight failures = 0$$' $(BUILD)/rtl/weight.log

$(BUILD)/rtl/tb_weight.vvp: rtl/cal_fsm.sv tests/rtl/tb_weight.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

# Whole multiplier at typical
main: $(VENV)/ready all
	signoff sim signoff/ampladd.toml cal --corner tt --samples 0

# Whole multiplier through a 1 ms supply ramp at typical, run by hand and
# recorded in doc/cal_ramp_1ms.md. The same call repeats the supply hold.
RAMP_RUN := $(BUILD)/signoff/cal_ramp_1ms

# signoff sim exits non-zero when a row misses, so the record step checks
# for the figures themselves.
ramp_1ms: $(VENV)/ready all
	-signoff sim signoff/ampladd.toml cal --corner tt --samples 0 --at vdd_ramp=1e-3 --out $(RAMP_RUN)
	$(MAKE) ramp_record

ramp_record:
	@post=$$(ls $(RAMP_RUN)/spec/cal/tt_*vdd_ramp*/post.log | grep -v vdd_hold); \
	test -n "$$post" && grep -q '^done_in_hold = ' $$post || { echo "ramp_1ms: no figures in $(RAMP_RUN)"; exit 1; }; \
	{ printf '# Cal bench through a 1 ms supply ramp\n\n'; \
	  printf 'Made by make ramp_1ms at commit %s: cal bench, tt, schematic. VDD\n' "$$(git rev-parse --short HEAD)"; \
	  printf 'ramps from 0 to 1.8 V over 1 ms with RST_N tied to it, and the clock\n'; \
	  printf 'runs from 0.5 ms. done_in_hold is 1 when CAL_DONE rose before VDD\n'; \
	  printf 'reached 98 %% of its final value. BIAS_OK releases calibration once\n'; \
	  printf 'VDD passes the supply detector, below 1.62 V at the sign-off corners\n'; \
	  printf '(typical, slow and fast devices; supply bench), so on a ramp this slow\n'; \
	  printf 'the search runs before VDD has reached 1.8 V and done_in_hold reads 1.\n'; \
	  printf 'offset_127_ua_hold is the offset at code 127 after the ramp. The\n'; \
	  printf 'figures are:\n\n'; \
	  printf '| Figure | Value |\n|---|---|\n'; \
	  sed -n 's/^\([a-z_0-9]*\) = \(.*\)$$/| \1 | \2 |/p' $$post; } > doc/cal_ramp_1ms.md
	@cat doc/cal_ramp_1ms.md

# Shortest bench of each block at the crossings of the specification's
# ranges, run by hand outside CI and recorded in doc/crossings.md. Each call
# runs at most two ngspice processes. signoff sim exits non-zero when a row
# misses, so the record step judges the figures and fails on a run that gave
# none.
CROSS_CONFIG   := crossings/ampladd_crossings.toml
CROSS_RUN      := $(BUILD)/crossings
CROSS_CORNERS  := ss_cold_hv,ff_hot_lv,ff_cold_lv,ss_cold_low,ss_hot_low,ff_cold_high,ff_hot_high,tt_low,tt_high
CROSS_BENCHES  := ladder halves loop rin regloop supply bw settle
CROSS_ROUT     := ss_cold_low,ff_hot_lv
CROSS_CAL      := ff_cold_high
CROSS_SIM      := signoff sim $(CROSS_CONFIG) --samples 0 -j 2

crossings: $(VENV)/ready all
	$(MAKE) -j1 crossings_blocks crossings_rout crossings_cal
	$(MAKE) crossings_record

crossings_blocks crossings_rout crossings_cal:
	@mkdir -p $(CROSS_RUN)
	-/usr/bin/time -f '%U %S' -o $(CROSS_RUN)/$(@:crossings_%=%).cpu \
	  $(CROSS_SIM) $(CROSS_ARGS_$(@:crossings_%=%)) --out $(CROSS_RUN)/$(@:crossings_%=%) \
	  2>&1 | tee $(CROSS_RUN)/$(@:crossings_%=%).log

CROSS_ARGS_blocks := $(CROSS_BENCHES) --corner $(CROSS_CORNERS)
CROSS_ARGS_rout   := rout --corner $(CROSS_ROUT)
CROSS_ARGS_cal    := cal --corner $(CROSS_CAL)

crossings_record:
	python3 -m scripts.crossings $(CROSS_CONFIG) doc/crossings.md \
	  $(CROSS_RUN)/blocks $(CROSS_RUN)/rout $(CROSS_RUN)/cal --readings crossings/readings.toml

# Python environment of requirements.txt, made when missing
VENV := $(BUILD)/venv

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Everything that CI runs, with the environment's python3 first on PATH
test main crossings ramp_1ms: export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

test: $(VENV)/ready all
	python3 -m pytest -q tests; status=$$?; [ $$status -eq 0 ]
	$(MAKE) rounding weight
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
