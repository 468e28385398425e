# MEMS microphone front end

CONFIG := signoff/micpreamp.toml
COSIM := build/cosim/mic_cal_cosim.so

.PHONY: all cosim gmid sim test signoff clean

all: cosim

# Build the calibration logic for ngspice's d_cosim
# vlnggen exits with 0 even when Verilator fails, so the library's presence is the check.
cosim: $(COSIM)

$(COSIM): rtl/mic_cal.sv cosim/mic_cal_cosim.v
	mkdir -p build/cosim
	cd build/cosim && rm -f mic_cal_cosim.so && \
		env -u CFLAGS -u CXXFLAGS -u CPPFLAGS ngspice vlnggen ../../cosim/mic_cal_cosim.v ../../rtl/mic_cal.sv
	test -f $(COSIM)

# Sweep the gm/ID tables and print the first-cut sizes
gmid:
	python3 scripts/gmid.py sweep
	python3 scripts/gmid.py path

# Calibrate the front end at typical and print its figures
sim: cosim
	signoff sim $(CONFIG) calibration --corner typical --samples 0 --at cpar=1.0

# Run the measurement tests, then the whole sign-off
test: cosim
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build
