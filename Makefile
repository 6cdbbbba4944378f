PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all trimmed gmid counter caps calibrate test check clean

all: trimmed

# the main job: self-test, trim and the trimmed filter's figures at typical
trimmed: gmid counter
	signoff sim signoff/filter.toml trimmed --corner tt

gmid: build/gmid/pfet_01v8_tt.csv

build/gmid/pfet_01v8_tt.csv: ladder/gmid.py ladder/spice.py
	$(PYTHON) -m ladder.gmid --jobs $(JOBS)

include rtl/counter.mk

# generated and committed: the capacitor arrays, and the procedure's calibration at typical
caps:
	$(PYTHON) -m ladder.caparray

calibrate: counter
	$(PYTHON) -m ladder.calibrate

test:
	$(PYTHON) -m pytest -q tests

check: gmid counter test
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
