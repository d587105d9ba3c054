CONFIG := signoff/shadowband.toml
CORE_CONFIG := signoff/shadow_core.toml
BENCH ?= ac
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

# PYTHON ENVIRONMENT
# made from requirements.txt and put first on PATH, so that signoff's post scripts use it
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all venv gmid sim layout crossings signoff unit test clean

all: test

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/ready

gmid: venv
	$(PYTHON) -m shadowband.gmid build build/gmid

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: venv
	signoff run $(CONFIG)

unit: venv
	$(PYTHON) -m pytest -q

# what CI runs: unit tests, the whole sign-off, then what is still open and how long each bench took
test: venv
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== bench times"; $(PYTHON) -m shadowband.times build/signoff/shadowband/report.json || status=1; \
	exit $$status

clean:
	rm -rf build
