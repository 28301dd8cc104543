# ADAMOD: build, test and sign-off entry points.
#   make build                 regenerate from design/levels, compile the RTL for d_cosim,
#                              draw the layouts (make layout)
#   make layout                the drawn blocks in Magic: build/layout/ladder.gds
#                              (layout/ladder.tcl) and build/layout/dac1_array.gds
#                              (layout/dac1_array.tcl)
#   make layout-png            docs/ladder.png and docs/dac1_array.png from those GDS
#                              (layout/plot_layout.py, KLayout's Python module)
#   make test                  pytest of the project's measurement and generator code
#   make sim BENCH=ota1 CORNER=tt   one bench at one corner (signoff sim)
#   make logic                 the decoder's self-checking bench and reset test in Icarus
#                              (benches/logic/run.py; run folder build/logic)
#   make flow                  the decoder through the stock OpenROAD flow (flow/run.sh; run
#                              folder build/flow)
#   make signoff               the whole sign-off run (signoff run), as CI runs it
#   make crossings             outside CI: each block's shortest bench and the loop at the 12
#                              crossings of process, supply and temperature that CI's corners
#                              leave out, and an overload run; writes docs/crossings.md
#                              (CORES=6 jobs at once; ONLY=ota1,quant runs some benches)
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
LADDER_GDS := build/layout/ladder.gds
DAC1_GDS := build/layout/dac1_array.gds

.PHONY: all build levels cosim layout layout-png test sim logic flow signoff crossings clean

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

layout: $(LADDER_GDS) $(DAC1_GDS)

# The ladder's layout: the generator writes the layout's inputs (unit, segments, decoupling)
# from the same table as ip/ladder.sp, then Magic draws and writes the GDS.  A Tcl error or a
# missing GDS fails the build; Magic's own DRC count is in the log, and signoff judges DRC.
$(LADDER_GDS): layout/ladder.tcl design/levels/gen_ladder.py design/levels/table.py design/levels/levels.json
	@mkdir -p build/layout
	rm -f $@
	$(PYTHON) design/levels/gen_ladder.py --tcl build/layout/ladder_params.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ladder.tcl < /dev/null > build/layout/ladder.log 2>&1 || true
	@grep '^LADDER' build/layout/ladder.log
	@grep -q '^LADDER wrote' build/layout/ladder.log && test -s $@ || { tail -20 build/layout/ladder.log; exit 1; }

# The first DAC's array is drawn from the level table (read from levels.json and the
# generated schematic); the GDS is removed first, so a script that stops half-way leaves none.
$(DAC1_GDS): layout/dac1_array.tcl design/levels/levels.json ip/dac1_array.sp
	@mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/dac1_array.tcl </dev/null
	test -s $@
	$(PYTHON) layout/placement.py build/layout/dac1_array.place design/levels/levels.json ip/dac1_array.sp

layout-png: $(LADDER_GDS) $(DAC1_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(LADDER_GDS) docs/ladder.png --width 1000
	$(PYTHON_EXE) layout/plot_layout.py $(DAC1_GDS) docs/dac1_array.png --width 900

test:
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

logic:
	$(PYTHON) benches/logic/run.py --workdir build/logic

flow:
	bash flow/run.sh

signoff: build
	signoff run $(CONFIG)

CORES ?= 6
ONLY ?=
crossings: build
	$(PYTHON) crossings/run.py -j $(CORES) $(if $(ONLY),--only $(ONLY))

clean:
	rm -rf build
