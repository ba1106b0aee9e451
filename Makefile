# RX16 receiver slice

PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/rx16.toml

.PHONY: all deps cosim test pytest signoff lane lane-long lane-long-summary logic ctle sampler dco demux2 calibration eye-plot training-plot launch-shift dco-supply ctle-swing ctle-swing-summary crossed crossed-summary record loop-gains clean

all: cosim

# Install the Python packages the model and benches import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

include rtl/rtl.mk

# Run the project's tests, then the whole sign-off, every step even after a failure
test:
	PYTHON=$(PYTHON) SIGNOFF=$(SIGNOFF) tools/check.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run one bench at one corner
lane: deps cosim cocotb
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

calibration: deps cocotb
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

ctle sampler dco demux2: deps
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Run the logic bench, which has no corner
logic: deps
	$(SIGNOFF) sim $(CONFIG) logic

# Plot the eye of the tt lane from the last whole sign-off run
LANE_RUN ?= build/signoff/rx16/spec/lane/tt/lane
eye-plot:
	$(PYTHON) tools/plot_eye.py $(LANE_RUN) doc/eye_tt.png

# Plot the training trace of the lane case from the last whole sign-off run
TRAINING_RUN ?= build/signoff/rx16/spec/lane/tt
training-plot:
	$(PYTHON) tools/plot_training.py $(TRAINING_RUN) doc/training_tt.png --corner tt

# Run the ss_hot lane as placed and 0.2 UI late, side by side, and check that the vote balance changes sign
# Each run's console goes to a file beside its folder, because the two would interleave.
SHIFT_RUN ?= build/signoff/launch_shift
launch-shift: deps cosim cocotb
	rm -rf $(SHIFT_RUN)
	mkdir -p $(SHIFT_RUN)
	@echo "launch shift: two ss_hot lanes, about 17 CPU minutes each, console in $(SHIFT_RUN)/unshifted.log and shifted.log"
	$(SIGNOFF) sim -j 1 --out $(SHIFT_RUN)/unshifted $(CONFIG) lane --corner ss_hot > $(SHIFT_RUN)/unshifted.log 2>&1 & unshifted=$$!; \
	RX16_LAUNCH_SHIFT_UI=0.2 $(SIGNOFF) sim -j 1 --out $(SHIFT_RUN)/shifted $(CONFIG) lane --corner ss_hot > $(SHIFT_RUN)/shifted.log 2>&1 & shifted=$$!; \
	wait $$unshifted; unshifted_status=$$?; wait $$shifted; shifted_status=$$?; \
	echo "launch shift: unshifted lane exit $$unshifted_status, shifted lane exit $$shifted_status"; \
	test $$unshifted_status -eq 0 && test $$shifted_status -eq 0
	$(PYTHON) tools/launch_shift.py $(SHIFT_RUN)/unshifted $(SHIFT_RUN)/shifted

# Run the ss_hot lane over three PRBS7 periods and summarise its errors, eye width and ring rate
# The summary is written even when the bench fails, so that it records why, and the target then fails.
# The recipe calls no sub-make, because make -n runs such lines and would start the long lane.
LANE_LONG_RUN ?= build/signoff/lane_long
LANE_LONG_PERIODS := 3
LANE_LONG_LOG = $(LANE_LONG_RUN)/spec/lane/ss_hot/command.log
LANE_LONG_COMMIT := $(shell git describe --always --dirty)
LANE_LONG_FIGURES = errors bits eye_width_ui ring_error_ppm \
	$(foreach stretch,$(shell seq 1 $(LANE_LONG_PERIODS)),eye_width_ui_stretch$(stretch) ring_error_ppm_stretch$(stretch)) cpu_s

define lane_long_summary
@test -f $(LANE_LONG_LOG) || { echo "lane-long: $(LANE_LONG_LOG) is missing"; exit 1; }
@summary=$(LANE_LONG_RUN)/summary.txt; \
echo "ss_hot lane over $(LANE_LONG_PERIODS) PRBS7 periods, commit $(LANE_LONG_COMMIT), schematic" > $$summary; \
if grep '^lane: failed' $(LANE_LONG_LOG) >> $$summary; then cat $$summary; exit 1; fi; \
for name in $(LANE_LONG_FIGURES); do \
	grep -m 1 "^$$name = " $(LANE_LONG_LOG) >> $$summary || { echo "lane-long: $(LANE_LONG_LOG) has no $$name"; exit 1; }; \
done; \
echo "lane-long: summary in $$summary"; \
cat $$summary
endef

lane-long: deps cosim cocotb
	@echo "lane-long: ss_hot lane over $(LANE_LONG_PERIODS) PRBS7 periods, about 22 CPU minutes, in $(LANE_LONG_RUN)"
	RX16_LANE_PERIODS=$(LANE_LONG_PERIODS) $(SIGNOFF) sim -j 1 --out $(LANE_LONG_RUN) $(CONFIG) lane --corner ss_hot; \
	echo $$? > $(LANE_LONG_RUN)/sim_status
	$(lane_long_summary)
	@test "$$(cat $(LANE_LONG_RUN)/sim_status)" -eq 0 || { echo "lane-long: signoff sim exited $$(cat $(LANE_LONG_RUN)/sim_status)"; exit 1; }

# Summarise the last long lane again
lane-long-summary:
	$(lane_long_summary)

# Run the DCO bench's supply scope at the five corners, two at a time, and summarise its figure
# Each corner's console goes to a file beside its folder, because two would interleave. signoff sim
# exits 1 on the scope, which leaves the bench's rows unmeasured, so each corner is judged by its figure.
DCO_SUPPLY_RUN ?= build/signoff/dco_supply
DCO_SUPPLY_CORNERS := tt ss_hot ss_hot_rclow ss_cold ff_cold
DCO_SUPPLY_COMMIT := $(shell git describe --always --dirty)

dco-supply: deps
	rm -rf $(DCO_SUPPLY_RUN)
	mkdir -p $(DCO_SUPPLY_RUN)
	@echo "dco-supply: DCO supply scope at $(DCO_SUPPLY_CORNERS), two at a time, about 150 CPU s a corner, console in $(DCO_SUPPLY_RUN)/CORNER.log"
	printf '%s\n' $(DCO_SUPPLY_CORNERS) | xargs -P 2 -I CORNER sh -c \
		'echo "dco-supply: CORNER started"; \
		RX16_DCO_SCOPE=supply $(SIGNOFF) sim -j 1 --out $(DCO_SUPPLY_RUN)/CORNER $(CONFIG) dco --corner CORNER \
			> $(DCO_SUPPLY_RUN)/CORNER.log 2>&1; \
		echo $$? > $(DCO_SUPPLY_RUN)/CORNER.status; \
		echo "dco-supply: CORNER ended with exit $$(cat $(DCO_SUPPLY_RUN)/CORNER.status)"'
	@summary=$(DCO_SUPPLY_RUN)/summary.txt; failed=0; \
	echo "DCO supply sensitivity (RX16_DCO_SCOPE=supply), commit $(DCO_SUPPLY_COMMIT), schematic" > $$summary; \
	for corner in $(DCO_SUPPLY_CORNERS); do \
		log=$(DCO_SUPPLY_RUN)/$$corner/spec/dco/$$corner/command.log; \
		figure=$$(grep -m 1 '^supply_ppm_per_mv = ' $$log 2>/dev/null | cut -d ' ' -f 3); \
		code=$$(grep -m 1 'is the operating code' $$log 2>/dev/null | cut -d ' ' -f 1-4); \
		cpu=$$(grep -m 1 '^cpu_s = ' $$log 2>/dev/null | cut -d ' ' -f 3); \
		if [ -n "$$figure" ]; then \
			echo "$$corner supply_ppm_per_mv = $$figure at $$code, cpu_s = $$cpu" >> $$summary; \
		else \
			echo "$$corner failed: no supply_ppm_per_mv in $$log" >> $$summary; failed=1; \
		fi; \
	done; \
	echo "dco-supply: summary in $$summary"; \
	cat $$summary; \
	test $$failed -eq 0

# Run the ctle bench's full-swing transient at the three slow corners, two at a time, and summarise it
# No row binds its figures, so CI leaves it out. signoff sim also judges the boost rows, which this
# scope does not print, so each corner is judged by its own log: every figure present and no failure.
SWING_RUN ?= build/signoff/ctle_swing
SWING_CORNERS := ss_hot ss_hot_rclow ss_cold
SWING_COMMIT := $(shell git describe --always --dirty)
SWING_FIGURES := first_cell_input_mvppd compression_db vds_margin_mv output_swing_mvppd cpu_s

define ctle_swing_summary
@summary=$(SWING_RUN)/summary.txt; \
mkdir -p $(SWING_RUN); \
status=0; \
commit=$$(cat $(SWING_RUN)/commit 2>/dev/null) || { commit="unknown"; status=1; }; \
echo "ctle full-swing PRBS7 at code 12, commit $$commit, schematic" > $$summary; \
for corner in $(SWING_CORNERS); do \
	log=$(SWING_RUN)/$$corner/spec/ctle/$$corner/command.log; \
	if ! test -f $$log; then echo "$$corner: $$log is missing" >> $$summary; status=1; continue; fi; \
	failure=$$(grep '^ctle: failed' $$log); \
	if test -n "$$failure"; then echo "$$corner: $$failure" >> $$summary; status=1; fi; \
	for name in $(SWING_FIGURES); do \
		if line=$$(grep -m 1 "^$$name = " $$log); then echo "$$corner: $$line" >> $$summary; \
		else echo "$$corner: no $$name" >> $$summary; status=1; fi; \
	done; \
done; \
echo "ctle-swing: summary in $$summary"; \
cat $$summary; \
exit $$status
endef

ctle-swing: deps
	rm -rf $(SWING_RUN)
	mkdir -p $(SWING_RUN)
	echo $(SWING_COMMIT) > $(SWING_RUN)/commit
	@echo "ctle-swing: full-swing PRBS7 at $(SWING_CORNERS), two at a time, console in $(SWING_RUN)/CORNER.log"
	printf '%s\n' $(SWING_CORNERS) | xargs -P 2 -I {} sh -c \
		'echo "ctle-swing: {} started"; RX16_CTLE_SCOPE=swing $(SIGNOFF) sim -j 1 --out $(SWING_RUN)/{} $(CONFIG) ctle --corner {} > $(SWING_RUN)/{}.log 2>&1; echo "ctle-swing: {} done"'
	$(ctle_swing_summary)

# Summarise the last full-swing run again, with the commit that it ran on
ctle-swing-summary:
	$(ctle_swing_summary)

# Run the blocks' shortest benches at the crossed corners, two at a time, and judge them against the rows
# The summary is written even when a bench fails, so that it records why, and the target then fails.
CROSSED_RUN ?= build/signoff/crossed
CROSSED_COMMIT := $(shell git describe --always --dirty)
CROSSED_SUMMARY = $(PYTHON) tools/crossed.py summary $(CROSSED_RUN) signoff/rx16.limits.toml $(CONFIG)

crossed: deps
	rm -rf $(CROSSED_RUN)
	mkdir -p $(CROSSED_RUN)
	echo $(CROSSED_COMMIT) > $(CROSSED_RUN)/commit
	@echo "crossed: ctle, sampler, dco and demux2 at five crossings, two at a time, about 100 CPU minutes and 50 minutes, console in $(CROSSED_RUN)/CROSSING/BENCH.log"
	-$(PYTHON) tools/crossed.py run $(CROSSED_RUN) $(CONFIG) --signoff $(SIGNOFF) --jobs 2
	$(CROSSED_SUMMARY)

# Summarise the last crossed run again, with the commit that it ran on
crossed-summary:
	$(CROSSED_SUMMARY)

# Choose the CDR loop gains from runs of the logic on the link model
loop-gains: deps
	$(PYTHON) model/loop_gains.py build/loop_gains/gains.csv

# Record every figure of the last whole sign-off run
record:
	$(PYTHON) tools/record_run.py build/signoff/rx16 doc/results.csv

clean:
	rm -rf build
