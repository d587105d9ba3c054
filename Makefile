PYTHON ?= python3
CONFIG := signoff/shadowband.toml
BENCH ?= ac
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

.PHONY: all gmid sim signoff unit test clean

all: test

gmid:
	$(PYTHON) -m shadowband.gmid build build/gmid

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q

# what CI runs: unit tests, the whole sign-off, then what is still open and how long each bench took
test:
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== bench times"; $(PYTHON) -m shadowband.times build/signoff/shadowband/report.json || status=1; \
	exit $$status

clean:
	rm -rf build
