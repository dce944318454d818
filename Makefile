# tcam16x8 build and checks
PYTHON ?= python3
CORNERS := tt slow fast sf fs
CONFIG := signoff/tcam16x8.toml
CORNER_LIST := tt,slow,fast,sf,fs

.PHONY: all sizing synth logic cases layout layout-png search test signoff power-long crossings crossings-search \
	sleep-clk sweep sweep-supply sweep-temperature vres-reference load-sweep plots setup-hold discrim-200 \
	search-drawn crossings-search-drawn implant-check clean

all: logic cases layout

sizing:
	$(PYTHON) sizing/devtables.py $(CORNERS)
	$(PYTHON) sizing/size_array.py
	$(PYTHON) sizing/size_mmd.py
	$(PYTHON) sizing/size_vres.py
	$(PYTHON) sizing/size_pe.py

build/logic/tcam_seq.json: rtl/tcam_seq.sv rtl/synth.tcl rtl/latch_map.v
	mkdir -p build/logic
	yosys -q -c rtl/synth.tcl -l build/logic/synth.log

build/logic/tcam_seq.spice: build/logic/tcam_seq.json rtl/seq_netlist.py
	$(PYTHON) rtl/seq_netlist.py $< $@

# the synthesised sequencer before layout, which no bench reads
synth: build/logic/tcam_seq.spice

# The benches simulate the routed sequencer with its wiring. flow/run.sh takes the RTL
# through the stock flow to a detailed route and prints its slack and routing figures.
FLOW_OUT := build/flow/orfs/results/sky130hd/tcam_seq/base
build/flow/tcam_seq.spice: rtl/tcam_seq.sv rtl/latch_map.v rtl/seq_netlist.py $(wildcard flow/*)
	bash flow/run.sh build/flow/orfs
	$(PYTHON) rtl/seq_netlist.py $(FLOW_OUT)/tcam_seq.v $(FLOW_OUT)/tcam_seq.spef $@

logic: build/flow/tcam_seq.spice

tests/cases/pattern.txt: benches/keys.py
	$(PYTHON) benches/keys.py --out $@

# the wake-up count is read from the sequencer's source
build/cases/search.spice: tests/cases/pattern.txt benches/stimulus.py benches/keys.py rtl/tcam_seq.sv
	$(PYTHON) benches/stimulus.py build/cases

cases: build/cases/search.spice

build/layout/mmd_core.gds: layout/mmd_core.py
	mkdir -p build/layout
	$(PYTHON) layout/mmd_core.py $@

build/layout/tcam_array.gds: layout/tcam_array.py
	mkdir -p build/layout
	$(PYTHON) layout/tcam_array.py $@

build/layout/vres_block.gds: layout/vres_block.py
	mkdir -p build/layout
	$(PYTHON) layout/vres_block.py $@

# LVS sources of the drawn blocks: each schematic without its estimated wire capacitors,
# which the extraction replaces
LVS_CELLS := tcam_array tcam_cell sl_driver ml_sense ml_replica match_gate \
	vres_block vres_divider vres_bias vres_amp
build/lvs/%.spice: spice/%.spice layout/lvs_netlist.py
	mkdir -p build/lvs
	$(PYTHON) layout/lvs_netlist.py $< $@

layout: build/layout/mmd_core.gds build/layout/tcam_array.gds build/layout/vres_block.gds \
	$(LVS_CELLS:%=build/lvs/%.spice)

# Implant enclosure of every diffusion and tap in the drawn blocks (nsd.5a and psd.5a),
# which the sign-off's KLayout deck does not hold
implant-check: layout
	$(PYTHON) layout/implant_check.py build/layout/mmd_core.gds build/layout/tcam_array.gds \
		build/layout/vres_block.gds

# the picture in doc/ is committed; remake it after the drawing changes
layout-png: layout
	$(PYTHON) layout/plot.py build/layout/mmd_core.gds doc/mmd_core.png
	$(PYTHON) layout/plot.py build/layout/tcam_array.gds doc/tcam_array.png
	$(PYTHON) layout/plot.py build/layout/vres_block.gds doc/vres_block.png

search: logic cases layout
	signoff sim $(CONFIG) search --corner tt --at period_ns=5

# the configuration test reads the sequencer's cell list
test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic cases layout
	signoff run -j 6 $(CONFIG)

clean:
	rm -rf build

# Block benches at the crossings of the specification's ranges, once, outside CI. The
# output stays in build/crossings/, from which the record under runs/ is written.
CROSSINGS := ss_hot,ff_low,ff_cold,ss_lowrc,ff_highrc
CROSSINGS_JOBS ?= 5
DISCRIM_JOBS ?= 3
crossings: logic layout
	mkdir -p build/crossings
	signoff sim benches/crossings.toml array pe vres stability --corner $(CROSSINGS) -j 3 \
		--out build/crossings/blocks | tee build/crossings/blocks.txt
	signoff sim benches/crossings.toml discrim --corner $(CROSSINGS) --samples 0 -j 3 \
		--out build/crossings/discrim | tee build/crossings/discrim.txt

# The whole macro at the same crossings, five whole-macro runs side by side, once, outside
# CI; the output stays in build/crossings/, from which the record under runs/ is written
crossings-search: logic cases layout
	mkdir -p build/crossings
	signoff sim benches/crossings.toml search --corner $(CROSSINGS) --at period_ns=5 -j $(CROSSINGS_JOBS) \
		--out build/crossings/search | tee build/crossings/search.txt

# The whole macro with the cell array and the V_RES block drawn and extracted, at the five
# corners and at the crossings, five whole-macro runs side by side in each target, once,
# outside CI (CI runs the slow corner); the records under runs/ are written from the
# output in build/
DRAWN_CONFIG := signoff/tcam16x8_drawn.toml
search-drawn: logic cases layout
	mkdir -p build/drawn
	{ $(TIMED) signoff sim $(DRAWN_CONFIG) search --corner $(CORNER_LIST) -j $(CROSSINGS_JOBS) \
		--out build/drawn/corners; } 2>&1 | tee build/drawn/corners.txt

crossings-search-drawn: logic cases layout
	mkdir -p build/drawn
	{ $(TIMED) signoff sim benches/crossings_drawn.toml search --corner $(CROSSINGS) -j $(CROSSINGS_JOBS) \
		--out build/drawn/crossings; } 2>&1 | tee build/drawn/crossings.txt

# The detector's races of every word, pair and count, 200 mismatch samples at slow,
# outside CI (CI runs 30 at slow and 30 at fast); the record under runs/ is written from
# the output in build/
discrim-200: logic layout
	mkdir -p build
	signoff sim $(CONFIG) discrim --corner slow --samples 200 -j $(DISCRIM_JOBS) \
		--out build/discrim_200 | tee build/discrim_200.txt

# Setup and hold of the key and search latches at slow and fast, outside CI; the record
# under runs/ is written from the output in build/
setup-hold: logic layout
	mkdir -p build
	signoff sim $(CONFIG) latch --corner slow,fast -j 2 --out build/setup_hold \
		| tee build/setup_hold.txt

# 200 random keys at the typical corner, outside CI; the output stays in build/, from
# which the record under runs/ is written
power-long: logic layout
	$(PYTHON) benches/stimulus.py build/cases --power-keys 200
	signoff sim $(CONFIG) power --corner tt --out build/power_long | tee build/power_long.txt
	$(PYTHON) benches/stimulus.py build/cases

# Power and search at the typical process against supply (27 C) and temperature (1.8 V),
# four whole-macro runs side by side in each target, once, outside CI. The output is kept
# in build/sweep/ and the record under runs/ is written from it. A sweep run in parts
# gives make plots its values files or run folders as SUPPLY_VALUES and
# TEMPERATURE_VALUES; an empty one leaves its sweep out of the plot. Four
# whole-macro runs at once hold about 15 GB.
SWEEP := signoff sim $(CONFIG) search power --corner tt --at period_ns=5 -j 4
TIMED := /usr/bin/time -f "cpu %U s user %S s system, wall %e s"
sleep-clk sweep-supply sweep-temperature vres-reference crossings crossings-search power-long setup-hold load-sweep discrim-200 search-drawn crossings-search-drawn: SHELL := /bin/bash
sleep-clk sweep-supply sweep-temperature vres-reference crossings crossings-search power-long setup-hold load-sweep discrim-200 search-drawn crossings-search-drawn: .SHELLFLAGS := -o pipefail -c

sweep: sweep-supply sweep-temperature

sweep-supply: logic cases layout
	mkdir -p build/sweep
	{ $(TIMED) $(SWEEP) --at vdd=1.62,1.98 --out build/sweep/supply; } 2>&1 \
		| tee build/sweep/supply.txt

sweep-temperature: logic cases layout
	mkdir -p build/sweep
	{ $(TIMED) $(SWEEP) --at temp=0,85 --out build/sweep/temperature; } 2>&1 \
		| tee build/sweep/temperature.txt

# The sleep bench with clk running through power-down at fast, once, outside CI; standby
# is defined with clk low, and this run shows what a running clock adds
build/cases/sleep_clk.spice: tests/cases/pattern.txt benches/stimulus.py benches/keys.py rtl/tcam_seq.sv
	$(PYTHON) benches/stimulus.py build/cases --clk-running

sleep-clk: logic layout build/cases/sleep_clk.spice
	{ $(TIMED) signoff sim $(CONFIG) sleep_clk --corner fast --out build/sleep_clk; } 2>&1 \
		| tee build/sleep_clk.txt

# V_RES block against the source impedance of vref (vref_ohm) at tt, and with 1 kohm, as
# in the whole-macro benches, at every corner; the record under runs/ is written from the
# output in build/
vres-reference: layout
	mkdir -p build/vres
	{ signoff sim $(CONFIG) vres --corner tt --at vref_ohm=100,1000,3000,10000 -j 4 \
		--out build/vres/impedance && \
	  signoff sim $(CONFIG) vres --corner $(CORNER_LIST) --at vref_ohm=1000 -j 5 \
		--out build/vres/corners; } 2>&1 | tee build/vres/reference.txt

# Latency at slow against the load on every output pin (5, 20 and 50 fF; the benches'
# default is 20), three whole-macro runs side by side, once, outside CI. The output is
# kept in build/load_sweep/ and the record under runs/ is written from it.
load-sweep: logic cases layout
	mkdir -p build/load_sweep
	{ $(TIMED) signoff sim $(CONFIG) search --corner slow --at period_ns=5 --at out_load_ff=5,20,50 \
		-j 3 --out build/load_sweep/search; } 2>&1 | tee build/load_sweep/search.txt

# Plots of the datasheet, into doc/, with matplotlib. The cheap benches run here; the
# supply and temperature sweep comes from make sweep, the clk-running standby figure from
# make sleep-clk's record, and latency, power and the clk-low standby current at the
# corners from the values table of the CI run that runs/ci.txt records, copied unchanged
# from signoff's spec/values.csv.
RUN_VALUES ?= runs/ci_values.csv
SUPPLY_VALUES ?= build/sweep/supply/spec/values.csv
TEMPERATURE_VALUES ?= build/sweep/temperature/spec/values.csv

plots: logic layout
	signoff sim $(CONFIG) vres --corner tt,slow,fast --at vref_ohm=1000 -j 3 --out build/plots/vres
	signoff sim $(CONFIG) discrim --corner $(CORNER_LIST) --samples 0 -j 5 --out build/plots/discrim
	$(PYTHON) doc/plots.py --out doc --run $(RUN_VALUES) \
		$(if $(SUPPLY_VALUES),--supply $(SUPPLY_VALUES)) \
		$(if $(TEMPERATURE_VALUES),--temperature $(TEMPERATURE_VALUES)) \
		--vres build/plots/vres/spec/vres --discrim build/plots/discrim/spec/discrim \
		--standby runs/sleep_clk_running_fast.txt
