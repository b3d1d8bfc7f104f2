PYTHON ?= python3
CORNER ?= typ_1p20V_27C
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sense test pytest signoff lock clean

all: rtl

include rtl/rtl.mk

# One reading set at one corner, I and Q codes printed
sense: rtl
	signoff sim signoff/sensor.toml sense --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole
test: rtl pytest
	@set -e; for config in $(SIGNED); do signoff run $$config; done

lock:
	signoff lock

clean:
	rm -rf build
