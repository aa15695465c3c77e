PYTHON ?= python3
CONFIG := signoff/kamrail.toml

# The kit's ngspice start-up file reads PDK, which a shell set up for another kit may hold
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: setup test build rtl channel gds layout layout-plot unit signoff pending eye bathtub training-plot blocks c2-sweep dcc-100 dcc-fit lane-1g0 flow clean

test: build unit signoff

# Python packages that the benches, tests and plots import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scikit-rf matplotlib pytest

build: rtl channel layout

# Yosys must find no warning, latch or flop without an asynchronous reset,
# and Icarus no warning in rtl/ while it compiles the RTL with its benches
rtl:
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p 'read_slang -Wextra rtl/*.sv; hierarchy -check -top tx_logic; proc; check -assert; opt_dff -nodffe -nosdff; select -assert-none t:$$dff t:$$dlatch t:$$aldff t:$$dffsr t:$$sr a:init'
	! grep -E 'Warning|warning:' build/rtl/yosys.log
	iverilog -g2012 -Wall -s logic_tb -o build/rtl/logic_tb.vvp rtl/*.sv model/*.sv benches/logic_tb.sv 2> build/rtl/logic_tb.log || { cat build/rtl/logic_tb.log; exit 1; }
	iverilog -g2012 -Wall -s logic_stream_tb -o build/rtl/logic_stream_tb.vvp rtl/*.sv benches/logic_stream_tb.sv 2> build/rtl/logic_stream_tb.log || { cat build/rtl/logic_stream_tb.log; exit 1; }
	! grep '^rtl/' build/rtl/logic_tb.log build/rtl/logic_stream_tb.log

# The trace deck is generated: rebuild it and require the committed copy to match
channel:
	mkdir -p build/channel
	$(PYTHON) -m kamrail.channel --deck build/channel/channel.sp
	cmp build/channel/channel.sp benches/channel.sp

# The drawn output stage: GDS from its script, then Magic's extraction through signoff, with each
# device's parallel fingers merged into one for simulation (the netlist that both configurations name)
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
gds:
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/drv_stage.py -rd out=build/layout/drv_stage.gds

layout: gds
	signoff extract signoff/drv_stage.toml -D netlist= --out build/layout/extract drv_stage
	$(PYTHON) -m kamrail.merge_fingers build/extracted/drv_stage.spice build/layout/drv_stage.spice

# Every simulation of the lane's cells reads the drawn stage, so a target that simulates depends on it
STAGE := build/layout/drv_stage.spice
$(STAGE): layout/drv_stage.py circuits/drv_stage.sp signoff/drv_stage.toml kamrail/merge_fingers.py
	$(MAKE) layout

# Pictures of the drawn stage from its GDS: the whole stage, and its first two slices
layout-plot: $(STAGE)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/plot.py -rd gds=build/layout/drv_stage.gds -rd png=doc/img/drv_stage_layout.png -rd width=1800
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/plot.py -rd gds=build/layout/drv_stage.gds -rd png=doc/img/drv_slice_layout.png -rd box=-2,-14,30,68 -rd width=500

unit:
	$(PYTHON) -m pytest -q tests

# signoff/pending is printed whatever the verdict, then the verdict decides
signoff:
	status=0; signoff run signoff/drv_stage.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- CPU of the benches"; $(PYTHON) -m kamrail.cpu_report build/signoff/kamrail || status=1; \
	exit $$status

pending:
	cat signoff/pending

# One lane run with the nominal clock at a corner (make eye EYE_CORNER=slow); the eye is drawn even when
# a row that this run cannot meet (model agreement) leaves signoff sim non-zero
EYE_CORNER ?= tt
EYE_RUN := build/signoff/eye_$(EYE_CORNER)
eye: $(STAGE)
	signoff sim $(CONFIG) lane --corner $(EYE_CORNER) --at duty_error=0 --at bitrate_gbps=0.8 --out $(EYE_RUN) || true
	$(PYTHON) -m kamrail.eyeplot $(EYE_RUN)/spec/lane/$(EYE_CORNER)_bitrate_gbps_0.8_duty_error_0.0 doc/img/eye_$(EYE_CORNER).png

# Bathtub of the model's statistical eye at slow, with the FFE code that its training chose
# signoff sim holds every row to the point given, and the sensor zero rows print nothing at 0%, so its exit
# status is not used: the plot reads the run's printed figures and fails on a missing or garbled one.
bathtub: $(STAGE)
	mkdir -p build/signoff
	rm -rf build/signoff/bathtub
	signoff sim $(CONFIG) model --corner slow --at duty_error=0 --out build/signoff/bathtub > build/signoff/bathtub.log 2>&1 || true
	test -f build/signoff/bathtub/spec/model/slow_duty_error_0.0/command.log || { cat build/signoff/bathtub.log; exit 1; }
	$(PYTHON) -m kamrail.bathtubplot build/signoff/bathtub/spec/model/slow_duty_error_0.0 \
		"signoff sim model at slow, duty error 0" doc/img/bathtub_slow.png

# DCC training on the model at typical with +-8% input duty error, drawn as code against decision.
# signoff sim holds every row to the point given, and these runs print no eye, so its exit status is not
# used: each run's trace must exist instead, and the plot fails on a missing or garbled one.
TRAIN_RUNS := build/signoff/training
training-plot: $(STAGE)
	mkdir -p $(TRAIN_RUNS)
	for error in 0.08 -0.08; do \
	  rm -rf $(TRAIN_RUNS)/$$error; \
	  signoff sim $(CONFIG) model --corner tt --at duty_error=$$error --out $(TRAIN_RUNS)/$$error > $(TRAIN_RUNS)_$$error.log 2>&1; \
	  test -f $(TRAIN_RUNS)/$$error/spec/model/tt_duty_error_$$error/trace.txt || { cat $(TRAIN_RUNS)_$$error.log; exit 1; }; \
	done
	$(PYTHON) -m kamrail.traceplot doc/img/training_tt.png \
	  "+8%" $(TRAIN_RUNS)/0.08/spec/model/tt_duty_error_0.08/trace.txt \
	  "-8%" $(TRAIN_RUNS)/-0.08/spec/model/tt_duty_error_-0.08/trace.txt

# Longer sweeps, outside CI: the dcc bench with mismatch samples at +8% input duty at typical and at slow
# (DCC_SAMPLES each) and at -8% at slow (DCC_SAMPLES_MINUS), each setting in its own run folder, and the
# lane at 1.0 Gb/s at every corner. A sample that times out or misses its row leaves signoff sim non-zero,
# and the target fails once every setting has run. Each dcc run folder keeps signoff's spec/table.md and
# samples.md, the figures of every sample. dcc-fit fits zero and offset over the same folders.
JOBS ?= 4
DCC_SAMPLES ?= 100
DCC_SAMPLES_MINUS ?= 30
DCC_RUNS ?= build/signoff/dcc_100_tt_p8 build/signoff/dcc_100_slow_p8 build/signoff/dcc_100_slow_m8
dcc-100: $(STAGE)
	mkdir -p build
	status=0; \
	for setting in "tt 0.08 $(DCC_SAMPLES) p8" "slow 0.08 $(DCC_SAMPLES) p8" "slow -0.08 $(DCC_SAMPLES_MINUS) m8"; do \
	  set -- $$setting; run=dcc_100_$$1_$$4; \
	  rm -f build/$$run.status; \
	  { signoff sim $(CONFIG) dcc --corner $$1 --at duty_error=$$2 --samples $$3 -j $(JOBS) --out build/signoff/$$run \
	    || echo $$? > build/$$run.status; } 2>&1 | tee build/$$run.log; \
	  test ! -f build/$$run.status || status=1; \
	  $(PYTHON) -m kamrail.dcc_fit --table build/signoff/$$run > build/signoff/$$run/samples.md || status=1; \
	done; exit $$status

dcc-fit:
	for run in $(DCC_RUNS); do $(PYTHON) -m kamrail.dcc_fit $$run > $$run/fit.txt || { cat $$run/fit.txt; exit 1; }; \
	  cat $$run/fit.txt; done

lane-1g0: $(STAGE)
	signoff sim $(CONFIG) lane --corner tt,slow,fast --at bitrate_gbps=1.0 --at duty_error=0 -j $(JOBS) --out build/signoff/lane_1g0 | tee build/lane_1g0.log

# Even/odd skew of the muxes and predrivers with their load, clean 50% clock, 10 mismatch samples at slow.
# The summary lists every sample, and the mean, sigma and |mean| + 3 sigma of each figure, and fails on a
# missing or garbled sample.
.PHONY: mux-skew
SKEW_CONFIG ?= signoff/mux_skew.toml
SKEW_RUN ?= build/signoff/mux_skew
mux-skew: $(STAGE)
	mkdir -p $(dir $(SKEW_RUN))
	status=0; signoff sim $(SKEW_CONFIG) mux_skew --corner slow --samples 10 -j $(JOBS) --out $(SKEW_RUN) \
	  > $(SKEW_RUN).log 2>&1 || { status=1; tail -20 $(SKEW_RUN).log; }; \
	$(PYTHON) -m kamrail.mux_skew --summary $(SKEW_RUN) 10 || status=1; \
	exit $$status

# Even/odd budget with its measured lines from run folders of signoff: the lane and model runs at +-8%, the
# dcc bench's samples, the mux-skew run and the lane mismatch run. An absent folder reads "not run" and a garbled
# or inconsistent one fails. Without the mux-skew folder, the figure that signoff/pending records is used.
.PHONY: evenodd-budget
EVENODD_LANE ?= build/signoff/kamrail
EVENODD_MODEL ?= build/signoff/kamrail
EVENODD_DCC ?= build/signoff/kamrail $(DCC_RUNS)
EVENODD_MUX_SKEW ?= $(SKEW_RUN)
EVENODD_LANE_MISMATCH ?= build/signoff/lane_mismatch
evenodd-budget:
	$(PYTHON) -m kamrail.evenodd_budget --lane $(EVENODD_LANE) --model $(EVENODD_MODEL) --dcc $(EVENODD_DCC) \
	  --mux-skew $(EVENODD_MUX_SKEW) --pending signoff/pending --lane-mismatch $(EVENODD_LANE_MISMATCH)

# Trim table of the widest crossed corner at +15% input duty, for the logic bench's time-out case. This run
# prints none of the crossed bench's rows, so signoff sim's exit status is not used: the table must be
# written afresh instead, and only then replaces benches/crossed_table.txt.
.PHONY: crossed-table
CROSSED_TABLE_RUN := build/signoff/crossed_table
crossed-table: $(STAGE)
	mkdir -p build/signoff
	rm -rf $(CROSSED_TABLE_RUN) $(CROSSED_TABLE_RUN).txt
	KAMRAIL_CROSSED_TABLE=$(CURDIR)/$(CROSSED_TABLE_RUN).txt signoff sim $(CONFIG) crossed --corner tt \
	  --out $(CROSSED_TABLE_RUN) > $(CROSSED_TABLE_RUN).log 2>&1 || true
	test -f $(CROSSED_TABLE_RUN).txt || { cat $(CROSSED_TABLE_RUN).log; exit 1; }
	cp $(CROSSED_TABLE_RUN).txt benches/crossed_table.txt
	head -n 2 benches/crossed_table.txt

# The logic through the stock OpenROAD flow into build/flow, then its figures from the flow's reports
flow:
	$(PYTHON) -m kamrail.flow

# Unit benches of the blocks at one corner (make blocks CORNER=slow); logs in build/unit/CORNER
CORNER ?= tt
UNIT_BENCHES := $(wildcard benches/unit/*_tb.sp)
blocks:
	mkdir -p build/unit/$(CORNER)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/unit/$(CORNER)/
	failed=0; for bench in $(UNIT_BENCHES); do \
	  name=$$(basename $$bench .sp); \
	  sed -e 's|header_tt.spice|$(CURDIR)/benches/unit/header_$(CORNER).spice|' \
	      -e 's|\.\./\.\./circuits/|$(CURDIR)/circuits/|' \
	      -e 's|^\.include sg13g2_stdcell.spice|.include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice|' \
	      $$bench > build/unit/$(CORNER)/$$name.sp; \
	  (cd build/unit/$(CORNER) && PDK=ihp-sg13g2 ngspice -b $$name.sp > $$name.log 2>&1) || { echo "$$name: ngspice failed"; failed=1; }; \
	done; exit $$failed

# Driver end at every C2 code, FFE 0 and 10, at each corner; picks the C2 register default.
# A code that overstresses a device fails its rows in signoff sim, so the exit status is not used:
# each corner's stress.json must exist, and the summary fails on a missing or garbled one.
C2_SWEEP := build/signoff/c2_sweep
c2-sweep: $(STAGE)
	mkdir -p $(C2_SWEEP)
	for corner in tt slow fast; do \
	  rm -rf $(C2_SWEEP)/$$corner; \
	  KAMRAIL_C2_SWEEP=1 signoff sim $(CONFIG) stress --corner $$corner --out $(C2_SWEEP)/$$corner > $(C2_SWEEP)_$$corner.log 2>&1; \
	  test -f $(C2_SWEEP)/$$corner/spec/stress/$$corner/stress.json || { cat $(C2_SWEEP)_$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m kamrail.stress --summary $(C2_SWEEP)

# The short stress cases (the CMOS cells and the DCC code steps, or those named in STRESS_STEP_CASES) at
# their steps and at half of them, at each corner. The summary fails when halving moves any device's peak
# by more than 5 mV.
STRESS_STEP_CASES ?= all
STRESS_STEP := build/signoff/stress_step
STRESS_STEP_LOG := build/stress_step.log
stress-step: $(STAGE)
	mkdir -p $(STRESS_STEP)
	for corner in tt slow fast; do \
	  rm -rf $(STRESS_STEP)/$$corner; \
	  KAMRAIL_STRESS_STEP=$(STRESS_STEP_CASES) signoff sim $(CONFIG) stress --corner $$corner --out $(STRESS_STEP)/$$corner > $(STRESS_STEP)_$$corner.log 2>&1; \
	  test -f $(STRESS_STEP)/$$corner/spec/stress/$$corner/stress.json || { cat $(STRESS_STEP)_$$corner.log; exit 1; }; \
	done
	status=0; $(PYTHON) -m kamrail.stress --step-summary $(STRESS_STEP) > $(STRESS_STEP_LOG) || status=$$?; \
	cat $(STRESS_STEP_LOG); exit $$status

clean:
	rm -rf build

# The whole lane with mismatch, outside CI: LANE_MM_SAMPLES samples at slow at -8% and at +8% input duty, every
# block on transistors, each sample characterised and trained on its own draw (signoff/lane_mismatch.toml), JOBS
# samples at a time. Every characterisation deck of each sample is then checked to draw each device's numbers of
# the sample's lane deck, and the summary lists every sample with the worst and the mean plus three sigma of
# even/odd against the 40 ps row. A failed sample or check, a deck that draws otherwise, bit errors or a miss of
# the row fail the target once every step has run.
.PHONY: lane-mismatch
LANE_MM_SAMPLES ?= 10
LANE_MM_RUN ?= build/signoff/lane_mismatch
lane-mismatch: $(STAGE)
	mkdir -p $(dir $(LANE_MM_RUN))
	status=0; \
	signoff sim signoff/lane_mismatch.toml lane_mismatch --samples $(LANE_MM_SAMPLES) -j $(JOBS) --out $(LANE_MM_RUN) \
	  > $(LANE_MM_RUN).log 2>&1 || { status=1; tail -20 $(LANE_MM_RUN).log; }; \
	ls -d $(LANE_MM_RUN)/spec/lane_mismatch/*/ | xargs -P $(JOBS) -n 1 $(PYTHON) -m kamrail.draws \
	  > $(LANE_MM_RUN)_draws.log 2>&1 || status=1; \
	cat $(LANE_MM_RUN)_draws.log; \
	$(PYTHON) -m kamrail.lane_mismatch $(LANE_MM_RUN) $(LANE_MM_SAMPLES) -0.08,0.08 || status=1; \
	exit $$status
