# Yelmir

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/yelmir.toml

.PHONY: all env channel margins test pytest signoff clean

all: test

env: $(VENV)/ready

$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# main function: the whole channel at typical, four outputs and their line error
channel: env
	signoff sim $(CONFIG) channel --corner tt

# saturation margin of every signal-path transistor, five corners and both span ends
margins: env
	$(PYTHON) -m yelmir.margins -j 2

pytest: env
	$(PYTHON) -m pytest -q tests

signoff: env
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build spec
