CONFIG := signoff/putfold.toml
SEEDS ?= 20
FIN ?= 2.34375e6
CORNER ?= ss_cold
PYTHON ?= python3
BLOCKS ?=
CORES ?= 8

.PHONY: all build deps typ corners mc sndr budget crossed model encoder delays datasheet test clean core core-layout

all: build

build: build/encoder.vvp

build/encoder.vvp: rtl/encoder.sv benches/encoder_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/encoder_cosim.sv rtl/encoder.sv

deps:
	$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

typ: build deps core-layout
	signoff sim $(CONFIG) ramp --corner tt
	signoff sim $(CONFIG) static --corner tt

corners: build deps core-layout
	for bench in ramp static sndr bandwidth power startup scale stability hold overrange; do \
	  for corner in tt ss_cold ff_hot ff_low_hot; do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

mc: build deps core-layout
	signoff sim $(CONFIG) static --corner tt --samples $(SEEDS)

sndr: build deps core-layout
	signoff sim $(CONFIG) sndr --corner $(CORNER) --at fin=$(FIN)

budget: build deps core-layout
	$(PYTHON) benches/budget.py --samples 10 --cores $(CORES) $(BLOCKS)

crossed: build deps core-layout
	signoff sim benches/crossed.toml scale startup stability bandwidth static ramp sndr -j $(CORES) --out build/crossed

model: build deps core-layout
	signoff sim $(CONFIG) model --corner tt,ss_cold -j 2 --out build/model

encoder: build deps core-layout
	signoff sim $(CONFIG) encoder flow --corner tt -j 2 --out build/encoder

delays: build deps core-layout
	$(PYTHON) benches/delays.py

datasheet: deps
	$(PYTHON) doc/datasheet.py --readme

test: build deps core-layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/fold_core.toml
	signoff run $(CONFIG)

core-layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fold_core.tcl </dev/null

core: core-layout
	signoff run signoff/fold_core.toml

clean:
	rm -rf build
