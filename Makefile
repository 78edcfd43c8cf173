PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(wildcard signoff/*.toml)
MAIN := signoff/hawcol.toml
# one script a drawn block: layout/CELL.py writes build/gds/CELL.gds
DRAWN := $(notdir $(basename $(wildcard layout/hawcol_*.py)))
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all rtl rig gds lef plot figures records records-model records-offset test mutations signoff frame sim crossings clean

all: rtl gds lef

rtl: build/rtl/hawcol_ctrl.vvp

build/rtl/hawcol_ctrl.vvp: rtl/hawcol_ctrl.sv rtl/hawcol_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

rig:
	$(PYTHON) benches/lib/make_rig.py

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py $(wildcard cells/*.spice)
	$(LAYOUT_PYTHON) $< $@

# abstracts that magic writes from each drawn block's GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lef: $(DRAWN:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p build/lef
	env CELL=$* GDS=$< LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$*.log 2>&1
	grep -q "^END LIBRARY" $@

plot: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

# --samples 0 gives one nominal run of the mismatch bench
figures: rtl gds
	signoff sim $(MAIN) inl --corner tt
	signoff sim $(MAIN) calibration --corner tt --samples 0
	signoff sim $(MAIN) model --corner tt
	env PYTHONPATH=python $(PYTHON) plots/inl.py
	env PYTHONPATH=python $(PYTHON) plots/wakeup.py
	env PYTHONPATH=python $(PYTHON) plots/noise_spectrum.py
	env PYTHONPATH=python $(PYTHON) plots/model_noise.py

RECORD_CORNERS := tt,slow_cold,fast_hot
RECORD_TEMPS := -40,0,27,85,125
RECORD_SWEEP := signoff sim $(MAIN) model --corner $(RECORD_CORNERS) --at temp=$(RECORD_TEMPS)

records: records-model records-offset

# a failed run is written into the record too, so the sweep's own status does not stop the target
records-model: rtl gds
	-$(RECORD_SWEEP) -j 3 --out build/records/model
	env PYTHONPATH=python $(PYTHON) -m hawcol.sweep_records build/records/model/spec/model doc/records --command "$(RECORD_SWEEP)"

test: rtl gds lef
	$(PYTHON) -m pytest -q
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		start=$$(date +%s); signoff run $$config || exit 1; echo "$$config: $$(( $$(date +%s) - start )) s"; \
	done

# each listed slip in a scratch copy must fail a test
mutations:
	$(PYTHON) tests/mutations.py

signoff: rtl gds lef
	signoff run $(MAIN)

frame: rtl gds
	signoff sim $(MAIN) frame --corner tt

sim: rtl gds
	signoff sim $(MAIN) $(BENCH) --corner $(or $(CORNER),tt)

crossings: rtl gds
	$(PYTHON) benches/crossings/run.py

# offset before and after trim over mismatch draws, recorded in doc/records
OFFSET_DRAWS ?= 200
OFFSET_RUNS := build/records/offset_draws
OFFSET_SIM = signoff sim signoff/records/hawcol_records.toml offset_draws --corner tt,slow_cold,fast_hot \
	--samples $(OFFSET_DRAWS) -j 4 --out $(OFFSET_RUNS)

# the record is written even when signoff sim fails, since it lists failed runs and residuals over the limit
records-offset: rtl gds
	mkdir -p build/records
	$(OFFSET_SIM) > build/records/offset_draws.log 2>&1; status=$$?; tail -n 3 build/records/offset_draws.log; \
	env PYTHONPATH=python $(PYTHON) -m hawcol.records offset --runs $(OFFSET_RUNS) --samples $(OFFSET_DRAWS) \
		--command "$(strip $(OFFSET_SIM))" --status $$status && test $$status -eq 0

clean:
	rm -rf build spec
