# ADAMOD: build, test and sign-off entry points.
#   make build                 regenerate from design/levels, compile the RTL for d_cosim,
#                              draw the ladder's layout (make layout)
#   make layout                the ladder's layout, build/layout/ladder.gds (Magic, layout/ladder.tcl)
#   make layout-png            docs/ladder.png from that GDS (layout/plot_layout.py)
#   make test                  pytest of the project's measurement and generator code
#   make sim BENCH=ota1 CORNER=tt   one bench at one corner (signoff sim)
#   make signoff               the whole sign-off run (signoff run), as CI runs it
#   make crossings             outside CI: the loop at the crossings of process, supply and
#                              temperature that CI's corners leave out, and an overload run;
#                              writes docs/crossings.md (CORES=6 runs at once)
PYTHON ?= python3
BENCH ?= ota1
CORNER ?= tt
CONFIG ?= signoff/adamod.toml
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

RTL := rtl/adamod_dec.sv
COSIM := build/rtl/adamod_dec_cosim.vvp

LADDER_GDS := build/layout/ladder.gds

.PHONY: all build levels cosim layout layout-png test sim signoff crossings clean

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

# The ladder's layout: the generator writes the layout's inputs (unit, segments, decoupling)
# from the same table as ip/ladder.sp, then Magic draws and writes the GDS.  A Tcl error or a
# missing GDS fails the build; Magic's own DRC count is in the log, and signoff judges DRC.
layout: $(LADDER_GDS)

$(LADDER_GDS): layout/ladder.tcl design/levels/gen_ladder.py design/levels/table.py design/levels/levels.json
	@mkdir -p build/layout
	rm -f $@
	$(PYTHON) design/levels/gen_ladder.py --tcl build/layout/ladder_params.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ladder.tcl < /dev/null > build/layout/ladder.log 2>&1 || true
	@grep '^LADDER' build/layout/ladder.log
	@grep -q '^LADDER wrote' build/layout/ladder.log && test -s $@ || { tail -20 build/layout/ladder.log; exit 1; }

layout-png: $(LADDER_GDS)
	$(PYTHON) layout/plot_layout.py $(LADDER_GDS) docs/ladder.png --width 1000

test:
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

CORES ?= 6
crossings: build
	$(PYTHON) crossings/run.py -j $(CORES)

clean:
	rm -rf build
