# ADAMOD: build, test and sign-off entry points.
#   make build                 regenerate from design/levels, compile the RTL for d_cosim
#   make test                  pytest of the project's measurement and generator code
#   make sim BENCH=ota1 CORNER=tt   one bench at one corner (signoff sim)
#   make signoff               the whole sign-off run (signoff run), as CI runs it
PYTHON ?= python3
BENCH ?= ota1
CORNER ?= tt
CONFIG ?= signoff/adamod.toml
IVERILOG ?= iverilog

RTL := rtl/adamod_dec.sv
COSIM := build/rtl/adamod_dec_cosim.vvp

.PHONY: all build levels cosim test sim signoff clean

all: build

build: levels cosim

# The level table's consumers: DAC arrays, ladder segments, the decoder's look-up table.
levels:
	$(PYTHON) design/levels/gen_dac.py
	$(PYTHON) design/levels/gen_ladder.py
	$(PYTHON) design/levels/gen_lut.py

cosim: $(COSIM)

$(COSIM): $(RTL) rtl/adamod_lut.svh benches/cosim/adamod_dec_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Irtl -o $@ $(RTL) benches/cosim/adamod_dec_cosim.sv

test:
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
