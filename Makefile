PYTHON ?= python3
# one bench run a core; the dco and model benches run two or three ngspice processes of their own
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: setup rtl unit signoff check loop crossings plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build/rtl/larvet_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s larvet_ctrl -o $@ $(RTL)

build/rtl/synth.log: $(RTL)
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang $(RTL); synth -top larvet_ctrl; check -assert; stat"

rtl: build/rtl/larvet_ctrl.vvp build/rtl/synth.log

unit: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	@echo "open items, from signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

# the unit tests take one core beside the sign-off, whose first benches run for most of an hour
check: setup rtl
	@$(MAKE) --no-print-directory -j2 --output-sync=line unit signoff

loop: setup
	signoff sim signoff/larvet.toml loop --corner tt
	$(PYTHON) bench/plot_lock.py build/signoff/larvet.sim.loop/spec/loop/tt doc/lock_transient.png

# shortest bench of each block at the crossings that the corners leave out
CROSSING_BENCHES := bias fine hop div tdc duty
CROSSINGS := build/dev/crossings

# one bench at a time, and every crossing runs before a failure is returned
crossings: setup
	@status=0; \
	signoff sim signoff/larvet.toml $(CROSSING_BENCHES) --corner ss --at temp=-40 --samples 0 -j 1 --out $(CROSSINGS)/ss_cold || status=1; \
	signoff sim signoff/larvet_ring.toml ring --corner ss --at temp=-40 -j 1 --out $(CROSSINGS)/ss_cold_ring || status=1; \
	signoff sim signoff/larvet.toml $(CROSSING_BENCHES) --corner ff --at temp=125 --at vdd=1.71 --samples 0 -j 1 --out $(CROSSINGS)/ff_hot_low || status=1; \
	signoff sim signoff/larvet_ring.toml ring --corner ff --at temp=125 --at vdd=1.71 -j 1 --out $(CROSSINGS)/ff_hot_low_ring || status=1; \
	signoff sim bench/crossings/larvet_crossings.toml ring $(CROSSING_BENCHES) --corner ss,ff -j 1 --out $(CROSSINGS)/passives || status=1; \
	exit $$status

clean:
	rm -rf build
