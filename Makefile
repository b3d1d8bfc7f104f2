PYTHON ?= python3
CORNER ?= typ_1p20V_27C
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sense offset-slow controller-smoke test pytest lock clean

all: rtl

include rtl/rtl.mk

# One reading set at one corner, I and Q codes printed
sense: rtl
	signoff sim signoff/sensor.toml sense --corner $(CORNER)

# Offset with the 250 kHz mode and the LO at 1 GHz added, ten samples at typical
offset-slow: rtl
	OFFSET_MODES=500k,250k signoff sim signoff/sensor.toml offset --corner $(CORNER) --samples 10 --out build/offset_slow

controller-smoke: rtl
	ngspice -b benches/controller_smoke.sp

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole
test: rtl pytest
	@set -e; for config in $(SIGNED); do signoff run $$config; done

lock:
	signoff lock

clean:
	rm -rf build
