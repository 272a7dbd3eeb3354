PYTHON ?= python3
# one bench run a core; the dco and model benches run two or three ngspice processes of their own
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: setup rtl unit signoff check loop plots clean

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

check: unit signoff

loop: setup
	signoff sim signoff/larvet.toml loop --corner tt
	$(PYTHON) bench/plot_lock.py build/signoff/larvet.sim.loop/spec/loop/tt doc/lock_transient.png

clean:
	rm -rf build
