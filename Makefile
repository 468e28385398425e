# MEMS microphone front end

CONFIG := signoff/micpreamp.toml
COSIM := build/cosim/mic_cal_cosim.so
GDS := build/gds/fe_core.gds

# The layout scripts need the interpreter that has KLayout's module
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all cosim layout picture gmid sim test signoff crossings clean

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

# Render the drawn core for the documents
picture: layout
	$(LAYOUT_PYTHON) layout/picture.py $(GDS) doc/fe_core_layout.png

# Sweep the gm/ID tables and print the first-cut sizes
gmid:
	python3 scripts/gmid.py sweep
	python3 scripts/gmid.py path

# Calibrate the front end at typical and print its figures
sim: cosim layout
	signoff sim $(CONFIG) calibration --corner typical --samples 0 --at cpar=1.0

# Run the measurement tests, then the whole sign-off
test: cosim layout
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

signoff: cosim layout
	signoff run $(CONFIG)

# Run each block's shortest bench once at every range crossing, outside CI
# A case reruns only when a source it depends on changes; remove build/crossings to rerun them all.
# make -j3 crossings runs three cases at once.
CROSSINGS := $(shell python3 scripts/crossings.py list)
CROSSING_SOURCES := $(wildcard circuit/*.spice benches/*.spice) signoff/micpreamp.toml \
	signoff/micpreamp.limits.toml signoff/crossings/micpreamp.toml layout/fe_core.py \
	rtl/mic_cal.sv cosim/mic_cal_cosim.v

crossings: $(CROSSINGS:%=build/crossings/%/result.json)
	python3 scripts/crossings.py summary --doc doc/crossings.md

build/crossings/%/result.json: $(CROSSING_SOURCES) | $(COSIM) $(GDS)
	python3 scripts/crossings.py run $*

clean:
	rm -rf build
