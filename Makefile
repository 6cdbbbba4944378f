PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all gmid counter check signoff clean

all: gmid counter
	$(PYTHON) -m benches.trimmed --corner tt

gmid: build/gmid/pfet_01v8_tt.csv

build/gmid/pfet_01v8_tt.csv: ladder/gmid.py ladder/spice.py
	$(PYTHON) -m ladder.gmid --jobs $(JOBS)

include rtl/counter.mk

check: gmid counter
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; signoff run $$config || exit 1; done

clean:
	rm -rf build
