# RX16 receiver slice

PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/rx16.toml

.PHONY: all deps cosim test pytest signoff lane lane-long lane-long-summary logic ctle sampler dco demux2 calibration eye-plot margin-plot training-plot launch-shift dco-supply dco-clock dco-steps clock-mismatch clock-mismatch-summary ctle-swing ctle-swing-summary crossed crossed-summary record loop-gains clean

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

# Plot the eye of a corner's lane from the last whole sign-off run, tt and the slowest eye by default
EYE_CORNERS ?= tt ss_hot_rclow
eye-plot:
	for corner in $(EYE_CORNERS); do \
		$(PYTHON) tools/plot_eye.py build/signoff/rx16/spec/lane/$$corner/lane doc/eye_$$corner.png || exit 1; \
	done

# Plot the margin of every binding row over the corners from the last whole sign-off run
margin-plot:
	$(PYTHON) tools/plot_margins.py build/signoff/rx16/spec/values.csv signoff/rx16.limits.toml doc/margins.png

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

# Run the DCO bench's supply scope at the five corners, two at a time, and summarise its figures
# Each corner's console goes to a file beside its folder, because two would interleave. signoff sim
# exits 1 on the scope, which leaves the bench's rows unmeasured, so each corner is judged by its figure.
DCO_SUPPLY_RUN ?= build/signoff/dco_supply
DCO_SUPPLY_CORNERS := tt ss_hot ss_hot_rclow ss_cold ff_cold
DCO_SUPPLY_COMMIT := $(shell git describe --always --dirty)

dco-supply: deps
	rm -rf $(DCO_SUPPLY_RUN)
	mkdir -p $(DCO_SUPPLY_RUN)
	@echo "dco-supply: DCO supply scope at $(DCO_SUPPLY_CORNERS), two at a time, about 100 to 200 CPU s a corner, console in $(DCO_SUPPLY_RUN)/CORNER.log"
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
		step=$$(grep -m 1 '^supply_step_phase_ps = ' $$log 2>/dev/null | cut -d ' ' -f 3); \
		code=$$(grep -m 1 'is the operating code' $$log 2>/dev/null | cut -d ' ' -f 1-4); \
		cpu=$$(grep -m 1 '^cpu_s = ' $$log 2>/dev/null | cut -d ' ' -f 3); \
		if [ -n "$$figure" ] && [ -n "$$step" ]; then \
			echo "$$corner supply_ppm_per_mv = $$figure, supply_step_phase_ps = $$step at $$code, cpu_s = $$cpu" >> $$summary; \
		else \
			echo "$$corner failed: no supply_ppm_per_mv or supply_step_phase_ps in $$log" >> $$summary; failed=1; \
		fi; \
	done; \
	echo "dco-supply: summary in $$summary"; \
	cat $$summary; \
	test $$failed -eq 0

# Run the clock path mismatch bench over 50 seeds at the three slow corners, two at a time, and summarise it
# Each corner's console goes to a file beside its folder, because two would interleave. A corner with a
# failed seed prints its figures over the seeds that ran and fails, so the summary gives both.
CLOCK_MISMATCH_RUN ?= build/signoff/clock_mismatch
CLOCK_MISMATCH_JOBS ?= 2
CLOCK_MISMATCH_CORNERS := ss_hot ss_hot_rclow ss_cold
CLOCK_MISMATCH_SEEDS := 50
CLOCK_MISMATCH_COMMIT := $(shell git describe --always --dirty)
CLOCK_MISMATCH_FIGURES := seeds swing_ratio_min swing_mv_min duty_pct_min duty_pct_max phase_error_ps_max \
	frequency_ppm_max

define clock_mismatch_summary
@summary=$(CLOCK_MISMATCH_RUN)/summary.txt; failed=0; \
commit=$$(cat $(CLOCK_MISMATCH_RUN)/commit 2>/dev/null) || { commit="unknown"; failed=1; }; \
echo "Clock path mismatch over $(CLOCK_MISMATCH_SEEDS) seeds (RX16_CLOCK_SEEDS), commit $$commit, schematic" > $$summary; \
for corner in $(CLOCK_MISMATCH_CORNERS); do \
	log=$(CLOCK_MISMATCH_RUN)/$$corner/spec/clock/$$corner/command.log; \
	code=$$(grep -m 1 'is the operating code' $$log 2>/dev/null | cut -d ' ' -f 1-4); \
	cpu=$$(grep -m 1 '^cpu_s = ' $$log 2>/dev/null | cut -d ' ' -f 3); \
	figures=""; missing=""; \
	for name in $(CLOCK_MISMATCH_FIGURES); do \
		value=$$(grep -m 1 "^$$name = " $$log 2>/dev/null | cut -d ' ' -f 3); \
		if [ -n "$$value" ]; then figures="$$figures $$name = $$value,"; else missing="$$missing $$name"; fi; \
	done; \
	failure=$$(grep -m 1 '^clock bench failed' $$log 2>/dev/null); \
	if [ -z "$$missing" ] && [ -z "$$failure" ]; then \
		echo "$$corner at $$code:$$figures cpu_s = $$cpu" >> $$summary; \
	else \
		failed=1; \
		echo "$$corner failed at $${code:-no operating code}: $${failure:-no$$missing in $$log}, cpu_s = $${cpu:-none}" >> $$summary; \
		test -z "$$figures" || echo "$$corner over the seeds that ran:$$figures" | sed 's/,$$//' >> $$summary; \
	fi; \
	grep '^seed [0-9]*: failed' $$log 2>/dev/null | sed "s/^/$$corner /" >> $$summary; \
done; \
echo "clock-mismatch: summary in $$summary"; \
cat $$summary; \
test $$failed -eq 0
endef

clock-mismatch: deps
	rm -rf $(CLOCK_MISMATCH_RUN)
	mkdir -p $(CLOCK_MISMATCH_RUN)
	echo $(CLOCK_MISMATCH_COMMIT) > $(CLOCK_MISMATCH_RUN)/commit
	@echo "clock-mismatch: $(CLOCK_MISMATCH_SEEDS) seeds at $(CLOCK_MISMATCH_CORNERS), two at a time, about 30 CPU minutes a corner, console in $(CLOCK_MISMATCH_RUN)/CORNER.log"
	printf '%s\n' $(CLOCK_MISMATCH_CORNERS) | xargs -P $(CLOCK_MISMATCH_JOBS) -I CORNER sh -c \
		'echo "clock-mismatch: CORNER started"; \
		RX16_CLOCK_SEEDS=$(CLOCK_MISMATCH_SEEDS) $(SIGNOFF) sim -j 1 --out $(CLOCK_MISMATCH_RUN)/CORNER $(CONFIG) clock \
			--corner CORNER > $(CLOCK_MISMATCH_RUN)/CORNER.log 2>&1; \
		echo $$? > $(CLOCK_MISMATCH_RUN)/CORNER.status; \
		echo "clock-mismatch: CORNER ended with exit $$(cat $(CLOCK_MISMATCH_RUN)/CORNER.status)"'
	$(clock_mismatch_summary)

# Summarise the last clock path mismatch run again
clock-mismatch-summary:
	$(clock_mismatch_summary)

# Run the DCO bench's clock scope at the five corners, two at a time, and summarise its figures
# No row binds the stage gain or the loaded clock run, so CI leaves them out. signoff sim exits 1 on
# the scope, which leaves the bench's rows unmeasured, so each corner is judged by its own figures.
DCO_CLOCK_RUN ?= build/signoff/dco_clock
DCO_CLOCK_CORNERS := tt ss_hot ss_hot_rclow ss_cold ff_cold
DCO_CLOCK_COMMIT := $(shell git describe --always --dirty)
DCO_CLOCK_FIGURES := band_4ghz stage_gain loaded_ring_ppm phase_error_ps duty_pct_min duty_pct_max supply_ma \
	ring_to_clk_ps cpu_s

dco-clock: deps
	rm -rf $(DCO_CLOCK_RUN)
	mkdir -p $(DCO_CLOCK_RUN)
	@echo "dco-clock: DCO clock scope at $(DCO_CLOCK_CORNERS), two at a time, console in $(DCO_CLOCK_RUN)/CORNER.log"
	printf '%s\n' $(DCO_CLOCK_CORNERS) | xargs -P 2 -I CORNER sh -c \
		'echo "dco-clock: CORNER started"; \
		RX16_DCO_SCOPE=clock $(SIGNOFF) sim -j 1 --out $(DCO_CLOCK_RUN)/CORNER $(CONFIG) dco --corner CORNER \
			> $(DCO_CLOCK_RUN)/CORNER.log 2>&1; \
		echo $$? > $(DCO_CLOCK_RUN)/CORNER.status; \
		echo "dco-clock: CORNER ended with exit $$(cat $(DCO_CLOCK_RUN)/CORNER.status)"'
	@summary=$(DCO_CLOCK_RUN)/summary.txt; failed=0; \
	echo "DCO stage gain and loaded clock run (RX16_DCO_SCOPE=clock), commit $(DCO_CLOCK_COMMIT), schematic" > $$summary; \
	for corner in $(DCO_CLOCK_CORNERS); do \
		log=$(DCO_CLOCK_RUN)/$$corner/spec/dco/$$corner/command.log; \
		if ! test -f $$log; then echo "$$corner failed: $$log is missing" >> $$summary; failed=1; continue; fi; \
		failure=$$(grep -m 1 '^dco bench failed' $$log); \
		if test -n "$$failure"; then echo "$$corner: $$failure" >> $$summary; failed=1; fi; \
		for name in $(DCO_CLOCK_FIGURES); do \
			if line=$$(grep -m 1 "^$$name = " $$log); then echo "$$corner $$line" >> $$summary; \
			else echo "$$corner failed: no $$name in $$log" >> $$summary; failed=1; fi; \
		done; \
	done; \
	echo "dco-clock: summary in $$summary"; \
	cat $$summary; \
	test $$failed -eq 0

# Run the DCO bench's mid-run fine steps at the five corners, two at a time, and summarise them
# No row binds them until the carries keep their sign, so CI leaves them out. signoff sim exits 1 on
# the scope, which leaves the bench's rows unmeasured, so each corner is judged by its own figures.
DCO_STEPS_RUN ?= build/signoff/dco_steps
DCO_STEPS_CORNERS := tt ss_hot ss_hot_rclow ss_cold ff_cold
DCO_STEPS_COMMIT := $(shell git describe --always --dirty)
DCO_STEPS_FIGURES := band_4ghz fine_step_ppm fine_step_early_wrong_sign cpu_s

dco-steps: deps
	rm -rf $(DCO_STEPS_RUN)
	mkdir -p $(DCO_STEPS_RUN)
	@echo "dco-steps: DCO steps scope at $(DCO_STEPS_CORNERS), two at a time, console in $(DCO_STEPS_RUN)/CORNER.log"
	printf '%s\n' $(DCO_STEPS_CORNERS) | xargs -P 2 -I CORNER sh -c \
		'echo "dco-steps: CORNER started"; \
		RX16_DCO_SCOPE=steps $(SIGNOFF) sim -j 1 --out $(DCO_STEPS_RUN)/CORNER $(CONFIG) dco --corner CORNER \
			> $(DCO_STEPS_RUN)/CORNER.log 2>&1; \
		echo $$? > $(DCO_STEPS_RUN)/CORNER.status; \
		echo "dco-steps: CORNER ended with exit $$(cat $(DCO_STEPS_RUN)/CORNER.status)"'
	@summary=$(DCO_STEPS_RUN)/summary.txt; failed=0; \
	echo "DCO mid-run fine steps (RX16_DCO_SCOPE=steps), commit $(DCO_STEPS_COMMIT), schematic" > $$summary; \
	for corner in $(DCO_STEPS_CORNERS); do \
		log=$(DCO_STEPS_RUN)/$$corner/spec/dco/$$corner/command.log; \
		if ! test -f $$log; then echo "$$corner failed: $$log is missing" >> $$summary; failed=1; continue; fi; \
		failure=$$(grep -m 1 '^dco bench failed' $$log); \
		if test -n "$$failure"; then echo "$$corner: $$failure" >> $$summary; failed=1; fi; \
		for name in $(DCO_STEPS_FIGURES); do \
			if line=$$(grep -m 1 "^$$name = " $$log); then echo "$$corner $$line" >> $$summary; \
			else echo "$$corner failed: no $$name in $$log" >> $$summary; failed=1; fi; \
		done; \
	done; \
	echo "dco-steps: summary in $$summary"; \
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
CROSSED_JOBS ?= 2
CROSSED_COMMIT := $(shell git describe --always --dirty)
CROSSED_SUMMARY = $(PYTHON) tools/crossed.py summary $(CROSSED_RUN) signoff/rx16.limits.toml $(CONFIG)

crossed: deps
	rm -rf $(CROSSED_RUN)
	mkdir -p $(CROSSED_RUN)
	echo $(CROSSED_COMMIT) > $(CROSSED_RUN)/commit
	@echo "crossed: ctle, sampler, dco and demux2 at five crossings, two at a time, about 100 CPU minutes and 50 minutes, console in $(CROSSED_RUN)/CROSSING/BENCH.log"
	-$(PYTHON) tools/crossed.py run $(CROSSED_RUN) $(CONFIG) --signoff $(SIGNOFF) --jobs $(CROSSED_JOBS)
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
