# Bostrel LDO
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/ldo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= function
CORNER ?= tt
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
JOBS ?= $(shell nproc)
BUDGET := build/budget
BUDGET_CONFIG := benches/budget/budget.toml
BUDGET_CORNERS := tt ss_cold ff_hot

.PHONY: all demo test unit kit-rules signoff sim blocks crossings budget datasheet-runs datasheet-plots layout model model-check model-records lock clean

all: test

# Whole regulator waking and regulating at tt
demo: layout model
	signoff sim $(CONFIG) function --corner tt

# Unit tests, the project's own kit rules on the layout, then the whole sign-off of every configuration
test: unit kit-rules signoff

unit:
	python3 -m pytest -q tests

# LU.b and the wide-line spacing rules, measured by the project's own script
kit-rules: layout
	python3 scripts/kit_rules.py build/layout/error_amp.gds --top error_amp

# Every configuration runs even when an earlier one fails
signoff: layout model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# One bench at one corner while designing
sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Block testbenches at tt, each in its own folder
blocks:
	@for block in $(BLOCKS); do \
	  rm -rf build/blocks/$$block && mkdir -p build/blocks/$$block/benches/blocks && \
	  cp -r cells build/blocks/$$block/ && cp benches/blocks/$$block.sp build/blocks/$$block/benches/blocks/ && \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/$$block/benches/blocks/ && \
	  echo "== $$block" && \
	  (cd build/blocks/$$block/benches/blocks && PDK=ihp-sg13g2 ngspice -b $$block.sp > $$block.log 2>&1; status=$$?; \
	   grep -E '^[a-z_0-9]+ *= ' $$block.log; exit $$status) || exit 1; \
	done

# Block and system benches once at each crossing in benches/crossings.toml, outside CI
crossings: model
	python3 scripts/crossings.py -j $(JOBS)

# Output error budget outside CI, two simulations at a time
# The mismatch runs sit at the centre point, and their nominal run gives the systematic offset.
budget: layout model
	@for corner in $(BUDGET_CORNERS); do \
	  signoff sim $(BUDGET_CONFIG) budget -j 2 --corner $$corner --samples 30 \
	    --at vdd=1.8 --at temp=27 --at iload=1m --out $(BUDGET)/mismatch_$$corner || exit 1; \
	  signoff sim $(BUDGET_CONFIG) budget -j 2 --corner $$corner --samples 0 \
	    --at vdd=1.62,1.98 --at temp=-40,85 --at iload=50u,5m --out $(BUDGET)/sweep_$$corner || exit 1; \
	done
	python3 scripts/budget.py $(BUDGET)

# Runs behind the datasheet curves, outside CI, two simulations at a time
# The commands must match RUNS in scripts/datasheet_plots.py, which names them under each plot.
datasheet-runs: export OMP_NUM_THREADS := 1
datasheet-runs: layout model
	signoff sim signoff/ldo.toml wake -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/wake
	signoff sim signoff/ldo.toml loadstep -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/loadstep
	signoff sim signoff/ldo.toml loop -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/loop
	signoff sim benches/datasheet.toml rejection -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/psrr
	signoff sim benches/datasheet.toml rejection -j 1 --samples 0 --corner ss_cold --at temp=85 --out build/datasheet/psrr_slow_hot
	signoff sim benches/datasheet.toml ground -j 2 --samples 0 --corner tt,ss_cold,ff_hot --at iload=50u,200u,1m,2m,5m --out build/datasheet/ground
	signoff sim benches/datasheet.toml short -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/short
	signoff sim benches/datasheet.toml limit -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/limit
	signoff sim benches/datasheet.toml dropout -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/dropout
	signoff sim benches/datasheet.toml noise -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/noise

# Datasheet plots in doc/datasheet from the runs above
datasheet-plots:
	python3 scripts/datasheet_plots.py build/datasheet doc/datasheet

# Error amplifier GDS from its Magic script, never committed
layout:
	mkdir -p build/layout
	rm -f build/layout/error_amp.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/error_amp.tcl < /dev/null > build/layout/error_amp.log 2>&1
	test -s build/layout/error_amp.gds || { tail -20 build/layout/error_amp.log; exit 1; }

# Verilog-A model for the OSDI interface of ngspice
model:
	mkdir -p build/model
	openvaf model/ldo.va -o build/model/ldo.osdi > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# The mirror ratio that the model fits at tt against the design's N = 4
model-check: layout model
	signoff sim $(CONFIG) model --corner tt --out build/model_check
	python3 scripts/model_check.py build/model_check/spec/model/tt/command.log

# Long records on the model, fitted at tt, outside CI
model-records: layout model
	python3 scripts/records.py

lock:
	signoff lock

clean:
	rm -rf build
