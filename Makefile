# MEMS microphone front end

CONFIG := signoff/micpreamp.toml
COSIM := build/cosim/mic_cal_cosim.so
GDS := build/gds/fe_core.gds
MERGED := build/extracted/fe_core_merged.spice
MODEL_OSDI := build/model/micpreamp.osdi
MODEL_RUN := build/signoff/micpreamp.sim.model/spec/model

# The layout scripts need the interpreter that has KLayout's module
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all cosim layout merged picture gmid model model-records settle-record sound-sweep plots sim test signoff edge-stops settle-check crossings clean

all: cosim

# Build the calibration logic for ngspice's d_cosim
# vlnggen exits with 0 even when Verilator fails, so the library's presence is the check.
cosim: $(COSIM)

$(COSIM): rtl/mic_cal.sv cosim/mic_cal_cosim.v
	mkdir -p build/cosim
	cd build/cosim && rm -f mic_cal_cosim.so && \
		env -u CFLAGS -u CXXFLAGS -u CPPFLAGS ngspice vlnggen ../../cosim/mic_cal_cosim.v ../../rtl/mic_cal.sv
	test -f $(COSIM)

# Draw the follower core from the kit's PCells
layout:
	$(LAYOUT_PYTHON) layout/fe_core.py $(GDS)

$(GDS): layout/fe_core.py
	$(LAYOUT_PYTHON) layout/fe_core.py $(GDS)

# Extract the drawn core and merge its parallel fingers for the front-end benches
merged: $(MERGED)

$(MERGED): $(GDS) layout/merge_fingers.py circuit/fe_core.spice
	signoff extract signoff/fe_core.toml fe_core
	python3 layout/merge_fingers.py build/extracted/fe_core.spice circuit/fe_core.spice $@

# Render the drawn core for the documents
picture: layout
	$(LAYOUT_PYTHON) layout/picture.py $(GDS) doc/fe_core_layout.png

# Sweep the gm/ID tables and print the first-cut sizes
gmid:
	python3 scripts/gmid.py sweep
	python3 scripts/gmid.py path

# Compile the Verilog-A model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/micpreamp.va
	mkdir -p build/model
	openvaf model/micpreamp.va -o $@

# Fit the model on transistors at each corner, then run its long records, outside CI
# Each signoff sim empties the bench's folder, so the records run before the next corner.
model-records: cosim merged
	for corner in typical slow_cold fast_hot; do \
		signoff sim $(CONFIG) model --corner $$corner || exit 1; \
		python3 scripts/model_records.py --card $(MODEL_RUN)/$$corner/micpreamp_fitted.model \
			--out build/model_records/$$corner || exit 1; \
	done

# Run power-ups with a loud tone through the settle mode on the fitted model, outside CI
# Each case runs over the bump that the sensing node returns, tens of seconds at slow_cold, so the
# target takes about 20 minutes on two cores. The typical corner runs once more with the mode off,
# for the offset that the mode clears. The tables go into model/records.md.
SETTLE_RECORD := build/settle_record

settle-record: cosim merged
	for corner in typical slow_cold; do \
		signoff sim $(CONFIG) model --corner $$corner || exit 1; \
		rm -rf $(SETTLE_RECORD)/$$corner && mkdir -p $(SETTLE_RECORD)/$$corner || exit 1; \
		cp $(MODEL_RUN)/$$corner/micpreamp_fitted.model $(MODEL_RUN)/$$corner/header.spice \
			$(SETTLE_RECORD)/$$corner/ || exit 1; \
		python3 scripts/loud_powerup.py record --card $(SETTLE_RECORD)/$$corner/micpreamp_fitted.model \
			--out $(SETTLE_RECORD)/$$corner/runs --phases 8 --span 2 || exit 1; \
	done
	python3 scripts/loud_powerup.py record --card $(SETTLE_RECORD)/typical/micpreamp_fitted.model \
		--out $(SETTLE_RECORD)/typical/without_mode --phases 8 --span 2 --without-mode
	python3 scripts/loud_powerup.py document $(SETTLE_RECORD)/typical/runs/record.json \
		$(SETTLE_RECORD)/slow_cold/runs/record.json $(SETTLE_RECORD)/typical/without_mode/record.json \
		--command "make settle-record"

# Draw the datasheet plots from the last whole sign-off run of the front end and the model's records
plots:
	python3 scripts/plots.py --run build/signoff/micpreamp --model-records build/model_records

# Calibrate the front end at typical and print its figures
# The rows with sound present have a bench of their own, calibration_sound, so only the quiet
# calibration at nominal parasitics is judged here.
sim: cosim merged
	signoff sim $(CONFIG) calibration --corner typical --samples 0 --at cpar=1.0

# Run the measurement tests, then the whole sign-off
# The other configurations run beside the front end's, which prints as it goes, and their logs
# follow it. They are short, so they run at a lower priority and take the cores that the front
# end's last runs and its planted fault leave idle.
test: cosim merged
	python3 -m pytest -q tests
	mkdir -p build/logs
	status=0; pids=""; logs=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml|$(CONFIG)) continue ;; esac; \
		log=build/logs/$$(basename $$config .toml).log; logs="$$logs $$log"; \
		nice -n 10 signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$logs; do cat $$log; done; \
	exit $$status

signoff: cosim merged
	signoff run $(CONFIG)

# Count the calibration runs that stop, over 30 mismatch samples and the four sound runs, outside CI
# The table goes to build/edge_stops/summary.md.
# Run the search variants against a loud tone on the typical model, outside CI
sound-sweep: cosim merged
	signoff sim $(CONFIG) model --corner typical
	python3 scripts/sound_sweep.py --card $(MODEL_RUN)/typical/micpreamp_fitted.model \
		--out build/sound_sweep --variant today --variant vote3 --variant vote9 --variant average4 \
		--phases 36 --freq 20000 --freq 19000 --freq 21000

edge-stops: cosim merged
	python3 scripts/edge_stops.py

# Calibrate with 10 Pa of either polarity at one phase of the tone, run on to 35 ms after cal_done,
# and print the offset from 30 ms on, at typical and slow_cold, outside CI
# Each signoff sim empties the bench's folder, so the corners run one after the other. signoff sim
# also judges the bench's rows, which miss here by design, so only a run without the figure fails.
SETTLE_PHASE ?= 0
settle-check: cosim merged
	mkdir -p build/settle_check
	for corner in typical slow_cold; do \
		signoff sim $(CONFIG) calibration --corner $$corner --samples 0 --at cpar=1.0 --at sound=10,-10 \
			--at sound_phase=$(SETTLE_PHASE) --at settle_check=1 --at recal=0 \
			> build/settle_check/$$corner.log 2>&1; \
		grep -q settled_offset_mv build/settle_check/$$corner.log || exit 1; \
		grep -o "^calibration [^:]*\|settled_offset_mv=[^,]*\|settled_peak_mv=[^,]*\|code=[^,]*" \
			build/settle_check/$$corner.log | paste -d ' ' - - - -; \
	done

# Run each block's shortest bench once at every range crossing, outside CI
# A case reruns only when a source it depends on changes; remove build/crossings to rerun them all.
# make -j3 crossings runs three cases at once.
CROSSINGS := $(shell python3 scripts/crossings.py list)
CROSSING_SOURCES := $(wildcard circuit/*.spice benches/*.spice) signoff/micpreamp.toml \
	signoff/micpreamp.limits.toml signoff/crossings/micpreamp.toml layout/fe_core.py \
	rtl/mic_cal.sv cosim/mic_cal_cosim.v

crossings: $(CROSSINGS:%=build/crossings/%/result.json)
	python3 scripts/crossings.py summary --doc doc/crossings.md

build/crossings/%/result.json: $(CROSSING_SOURCES) | $(COSIM) $(MERGED)
	python3 scripts/crossings.py run $*

clean:
	rm -rf build
