PYTHON ?= python3
CORNER ?= typ_1p20V_27C
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUTS := build/layout/wdac.gds build/layout/mixer.gds

.PHONY: all sense model iq-angle offset-slow offset-corners quiet-samples controller-smoke logic crossings test pytest lock clean layout layout-png flow flow-png

all: rtl

include rtl/rtl.mk

# One reading set at one corner, I and Q codes printed
SENSE_RUN = build/signoff/sensor.sim.sense/spec/sense/$(CORNER)
sense: rtl $(LAYOUTS)
	@echo "sense: progress in $(SENSE_RUN)/command.log"
	signoff sim signoff/sensor.toml sense --corner $(CORNER)

# Model bench at one corner: block runs, fit and the real-number model in Icarus
MODEL_RUN = build/signoff/sensor.sim.model/spec/model/$(CORNER)
model: rtl $(LAYOUTS)
	@echo "model: progress in $(MODEL_RUN)/command.log"
	signoff sim signoff/sensor.toml model --corner $(CORNER)

# On-LO vector angle from the IF currents of both mixers, with the window at full code.
# It takes the corner header and cells of a sense run at CORNER (make sense first).
ANGLE_RUN = $(SENSE_RUN)
TONE_PHASE ?= 98
IREF ?= 10u
iq-angle:
	@test -f $(ANGLE_RUN)/cells.spice || { echo "iq-angle: $(ANGLE_RUN)/cells.spice is missing; run make sense CORNER=$(CORNER)"; exit 1; }
	@mkdir -p build/iq_angle/$(CORNER)
	cp $(ANGLE_RUN)/on_lo/.spiceinit build/iq_angle/$(CORNER)/
	printf '* on-LO vector angle\n.include %s\n.include %s\n.param tone_phase=$(TONE_PHASE)\n.param iref=$(IREF)\n.include %s\n.end\n' \
	  $(abspath $(ANGLE_RUN))/header.spice $(abspath $(ANGLE_RUN))/cells.spice $(CURDIR)/benches/iq_angle.sp > build/iq_angle/$(CORNER)/angle.sp
	cd build/iq_angle/$(CORNER) && ngspice -b angle.sp > angle.log 2>&1; grep -E '^(i_na|q_na|angle_deg) = [-0-9]' angle.log || { echo "iq-angle: no result in angle.log"; exit 1; }

# Offset with the 250 kHz mode and the LO at 1 GHz added, ten samples at typical
offset-slow: rtl
	OFFSET_MODES=500k,250k signoff sim signoff/sensor.toml offset --corner $(CORNER) --samples 10 --out build/offset_slow

# Shortest bench of each block at the crossed corners, outside CI (make -j4 crossings).
# if_common_mode sweeps supply and temperature by itself, so it runs only where the
# process or the passives are crossed.
CROSSED_BENCHES := satdet_threshold wdac_headroom lo_buffer comparator_decision cdac_settle
CROSSED_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml)
CROSSED_PASSIVES := $(filter %_rc_bcs %_rc_wcs sf_% fs_%,$(CROSSED_CORNERS))

crossings: $(addprefix build/crossings/,$(CROSSED_BENCHES)) build/crossings/if_common_mode

build/crossings/if_common_mode: CROSSED_CORNERS := $(CROSSED_PASSIVES)
build/crossings/%: rtl
	@mkdir -p $(@D)
	@for corner in $(CROSSED_CORNERS); do \
	  signoff sim benches/crossings.toml $* --corner $$corner > $@.$$corner.log 2>&1; \
	  grep '^row' $@.$$corner.log; \
	done

# Offset at the slow and fast corners with the 250 kHz mode. A smaller OFFSET_SAMPLES must
# still take in the worst samples at typical, because samples run from the first.
OFFSET_SAMPLES ?= 10
OFFSET_JOBS ?= 3
offset-corners:
	OFFSET_MODES=500k,250k signoff sim signoff/sensor.toml offset --corner slow_1p08V_0C,fast_1p32V_85C --samples $(OFFSET_SAMPLES) -j $(OFFSET_JOBS) --out build/offset_corners

# Whole-core no-input readings over mismatch samples at the fast corner, about 20 CPU minutes
# a sample
QUIET_SAMPLES ?= 10
QUIET_JOBS ?= 4
quiet-samples: rtl $(LAYOUTS)
	signoff sim benches/quiet_samples.toml quiet --corner fast_1p32V_85C --samples $(QUIET_SAMPLES) -j $(QUIET_JOBS) --out build/quiet_samples

# Drawn blocks: wdac and mixer from the kit's PCells
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/draw.py
	$(KLAYOUT_ENV) klayout -zz -r layout/draw.py

# Small pictures of both layouts, committed in doc/
layout-png: layout
	$(KLAYOUT_ENV) klayout -zz -r layout/png.py

# One reading of the compiled controller in ngspice d_cosim, PASS or FAIL on its codes
controller-smoke: rtl
	ngspice -b benches/controller_smoke.sp > build/controller_smoke.log 2>&1; status=$$?; \
	  grep -E '^(codes|PASS|FAIL)' build/controller_smoke.log; \
	  test $$status -eq 0 && grep -q '^PASS$$' build/controller_smoke.log

# Reset test, overload bench and model bench of the controller in Icarus, as the logic bench runs them
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) -m pecan_listen.logic

# Stock ORFS flow of the controller into build/flow, with its figures
flow:
	bash flow/run.sh build/flow

# Picture of the routed controller, committed in doc/
flow-png:
	@test -f build/flow/results/ihp-sg13g2/sensor_ctrl/base/6_final.gds || { echo "flow-png: run make flow first"; exit 1; }
	PICTURES=controller $(KLAYOUT_ENV) klayout -zz -r layout/png.py

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole
test: rtl pytest layout
	@set -e; for config in $(SIGNED); do signoff run $$config; done

lock:
	signoff lock

clean:
	rm -rf build
