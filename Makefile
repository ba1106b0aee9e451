# RX16 receiver slice

PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/rx16.toml

.PHONY: all deps cosim test pytest signoff lane model logic ctle sampler dco demux2 calibration eye-plot training-plot launch-shift record loop-gains clean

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
lane: deps cosim
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

model: deps cosim
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

ctle sampler dco demux2 calibration: deps
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Run the logic bench, which has no corner
logic: deps
	$(SIGNOFF) sim $(CONFIG) logic

# Plot the eye of the tt lane from the last whole sign-off run
LANE_RUN ?= build/signoff/rx16/spec/lane/tt/lane
eye-plot:
	$(PYTHON) tools/plot_eye.py $(LANE_RUN) doc/eye_tt.png

# Plot the training trace of the lane case from a model bench run
MODEL_RUN ?= build/signoff/rx16/spec/model/tt
training-plot:
	$(PYTHON) tools/plot_training.py $(MODEL_RUN) doc/training_tt.png --corner tt

# Run the ss_hot lane as placed and 0.2 UI late, side by side, and check that the vote balance changes sign
# Each run's console goes to a file beside its folder, because the two would interleave.
SHIFT_RUN ?= build/signoff/launch_shift
launch-shift: deps cosim
	rm -rf $(SHIFT_RUN)
	mkdir -p $(SHIFT_RUN)
	@echo "launch shift: two ss_hot lanes, about 17 CPU minutes each, console in $(SHIFT_RUN)/unshifted.log and shifted.log"
	$(SIGNOFF) sim -j 1 --out $(SHIFT_RUN)/unshifted $(CONFIG) lane --corner ss_hot > $(SHIFT_RUN)/unshifted.log 2>&1 & unshifted=$$!; \
	RX16_LAUNCH_SHIFT_UI=0.2 $(SIGNOFF) sim -j 1 --out $(SHIFT_RUN)/shifted $(CONFIG) lane --corner ss_hot > $(SHIFT_RUN)/shifted.log 2>&1 & shifted=$$!; \
	wait $$unshifted; unshifted_status=$$?; wait $$shifted; shifted_status=$$?; \
	echo "launch shift: unshifted lane exit $$unshifted_status, shifted lane exit $$shifted_status"; \
	test $$unshifted_status -eq 0 && test $$shifted_status -eq 0
	$(PYTHON) tools/launch_shift.py $(SHIFT_RUN)/unshifted $(SHIFT_RUN)/shifted

# Choose the CDR loop gains from runs of the logic on the link model
loop-gains: deps
	$(PYTHON) model/loop_gains.py build/loop_gains/gains.csv

# Record every figure of the last whole sign-off run
record:
	$(PYTHON) tools/record_run.py build/signoff/rx16 doc/results.csv

clean:
	rm -rf build
