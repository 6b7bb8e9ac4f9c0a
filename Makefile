# Yelmir

SHELL := /bin/bash

VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/yelmir.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/gds/yelmir_core.gds

.PHONY: all env channel layout plots margins crossings mismatch wires model-records test pytest signoff clean

all: test

env: $(VENV)/ready

$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# main function: the whole channel at typical, four outputs and their line error
channel: env
	signoff sim $(CONFIG) channel --corner tt

layout: $(GDS)

$(GDS): layout/yelmir_core.py $(wildcard ip/*.spice)
	$(PYTHON_EXE) layout/yelmir_core.py $@

plots: $(GDS)
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/layout.png

# records too long for CI, written to results/
crossings: env layout
	$(PYTHON) -m yelmir.records crossings -j 8

mismatch: env layout
	$(PYTHON) -m yelmir.records mismatch -j 8

wires: env layout
	$(PYTHON) -m yelmir.records wires -j 3

# the model at the five corners: 601-point transfer, noise spectrum, two-point calibration
model-records: env layout
	$(PYTHON) -m yelmir.model_records -j 5

# saturation margin of every signal-path transistor, five corners and both span ends
margins: env
	$(PYTHON) -m yelmir.margins -j 2

pytest: env
	$(PYTHON) -m pytest -q tests

# every configuration is run, then the verdicts are judged together
signoff: env layout
	@failed=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    status=$${PIPESTATUS[0]}; \
	    [ $$status -eq 0 ] || failed=1; \
	done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	exit $$failed

test: pytest signoff

clean:
	rm -rf build spec
