PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all trimmed gmid counter tb caps calibrate crossings crossings-mismatch peak drift mismatch range datasheet layout wiring flow test check clean

all: trimmed

# the main job: self-test, trim and the trimmed filter's figures at typical
trimmed: gmid counter layout
	signoff sim signoff/filter.toml trimmed --corner tt

gmid: build/gmid/pfet_01v8_tt.csv

build/gmid/pfet_01v8_tt.csv: ladder/gmid.py ladder/spice.py
	$(PYTHON) -m ladder.gmid --jobs $(JOBS)

include rtl/counter.mk

# generated and committed: the capacitor arrays, and the procedure's calibration at typical
caps:
	$(PYTHON) -m ladder.caparray

CALIBRATION_RUN := build/signoff/calibration.sim.calibrate/spec/calibrate/tt

calibrate: gmid counter layout
	signoff sim characterise/calibration.toml calibrate --corner tt --samples 0
	cp $(CALIBRATION_RUN)/calibration.json ladder/calibration.json

# outside ci, each written to a generated page in doc/: the shortest benches at the four crossings, and
# the states' peaks with the devices' saturation margins at ss_cold
crossings: gmid counter layout
	$(PYTHON) crossings/record.py crossings

peak: gmid counter layout
	$(PYTHON) crossings/record.py peak

# outside ci: the growth and trimmed benches at the four crossings, nominal and over five mismatch samples
# (doc/crossings_mismatch.rst)
crossings-mismatch: gmid counter layout
	$(PYTHON) crossings/record.py crossings-mismatch --jobs $(JOBS)

# outside ci: the edge's drift over temperature from a 27 c trim, from the model with transistor spot checks
# (doc/drift.rst), and the count error over mismatch samples against the model's sigma (doc/mismatch.rst)
drift: gmid counter layout
	$(PYTHON) crossings/record.py drift

mismatch: gmid counter layout
	$(PYTHON) crossings/record.py mismatch

# outside ci: the trimmed bench with 1.5 and 2.5 pF loads at tt, ss_cold and ff_hot, and hd3 against
# the input level at ss, 85 c, 1.62 v, res and cap high (doc/range.rst)
range: gmid counter layout
	$(PYTHON) crossings/record.py range

# the datasheet's generated tables, curves and the integrators' picture, from the last make check, make drift
# and make mismatch
datasheet:
	$(PYTHON) doc/tables.py
	$(PYTHON) doc/plots.py
	$${PYTHON_EXE:-python3} doc/layout_picture.py integrators

INTEGRATORS := integ1 integ2 integ3

# the integrators as drawn, rebuilt every time from the netlists' sizes
layout:
	for cell in $(INTEGRATORS); do $(PYTHON) layout/integrator.py $$cell build/gds/$$cell.gds || exit 1; done

# each extraction's capacitance across its outputs against its schematic, for caparray's WIRING_FARAD
wiring: layout
	for cell in $(INTEGRATORS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) -m ladder.wiring

# the counter through the stock OpenROAD flow in build/flow, then its generated picture in doc/
flow:
	NUM_CORES=$(JOBS) flow/run.sh
	$${PYTHON_EXE:-python3} doc/layout_picture.py counter

# the counter's self-checking bench and reset test, built from source in the run folder
tb:
	signoff sim signoff/filter.toml counter --corner tt --out build/signoff/counter

test:
	$(PYTHON) -m pytest -q tests

check: gmid counter test layout
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
