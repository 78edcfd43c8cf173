PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
MAIN := signoff/hawcol.toml

.PHONY: all rtl rig test signoff frame sim crossings clean

all: rtl

rtl: build/rtl/hawcol_ctrl.vvp

build/rtl/hawcol_ctrl.vvp: rtl/hawcol_ctrl.sv rtl/hawcol_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

rig:
	$(PYTHON) benches/lib/make_rig.py

test: rtl
	$(PYTHON) -m pytest -q
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

signoff: rtl
	signoff run $(MAIN)

frame: rtl
	signoff sim $(MAIN) frame --corner tt

sim: rtl
	signoff sim $(MAIN) $(BENCH) --corner $(or $(CORNER),tt)

crossings: rtl
	$(PYTHON) benches/crossings/run.py

clean:
	rm -rf build spec
