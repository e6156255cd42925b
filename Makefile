# Bostrel LDO
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/ldo.toml
BENCH ?= function
CORNER ?= tt
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all demo test unit signoff sim blocks lock clean

all: test

# Whole regulator waking and regulating at tt
demo:
	signoff sim $(CONFIG) function --corner tt

# Unit tests of the measurement code, then the whole sign-off
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# One bench at one corner while designing
sim:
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

lock:
	signoff lock

clean:
	rm -rf build
