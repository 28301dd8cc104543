# ADAMOD: build, test and sign-off entry points.
#   make build                 regenerate from design/levels, compile the RTL for d_cosim,
#                              draw the layouts (make layout)
#   make layout                the first DAC's array in Magic: build/layout/dac1_array.gds
#   make plot-layout           docs/dac1_array.png from that GDS (KLayout's Python module)
#   make test                  pytest of the project's measurement and generator code
#   make sim BENCH=ota1 CORNER=tt   one bench at one corner (signoff sim)
#   make signoff               the whole sign-off run (signoff run), as CI runs it
PYTHON ?= python3
BENCH ?= ota1
CORNER ?= tt
CONFIG ?= signoff/adamod.toml
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

RTL := rtl/adamod_dec.sv
COSIM := build/rtl/adamod_dec_cosim.vvp
DAC1_GDS := build/layout/dac1_array.gds

.PHONY: all build levels cosim layout plot-layout test sim signoff clean

all: build

build: levels cosim layout

# The level table's consumers: DAC arrays, ladder segments, the decoder's look-up table.
levels:
	$(PYTHON) design/levels/gen_dac.py
	$(PYTHON) design/levels/gen_ladder.py
	$(PYTHON) design/levels/gen_lut.py

cosim: $(COSIM)

$(COSIM): $(RTL) rtl/adamod_lut.svh benches/cosim/adamod_dec_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Irtl -o $@ $(RTL) benches/cosim/adamod_dec_cosim.sv

# The array is drawn from the level table (read from levels.json and the generated
# schematic); the GDS is removed first, so a script that stops half-way leaves none.
layout: $(DAC1_GDS)

$(DAC1_GDS): layout/dac1_array.tcl design/levels/levels.json ip/dac1_array.sp
	@mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/dac1_array.tcl </dev/null
	test -s $@
	$(PYTHON) layout/placement.py build/layout/dac1_array.place design/levels/levels.json

plot-layout: $(DAC1_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(DAC1_GDS) docs/dac1_array.png

test:
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
