# Ludra: every job of the project.
#   make -j8 typical  every bench at tt once (the whole filter, the model, the judge's logic bench
#                     and flow), figures printed, no mismatch samples
#   make test         the measurement code's tests
#   make signoff      signoff run, whole: every row at every corner and sample, and the faults
#   make blocks       the block benches at tt (no row uses them, so signoff run leaves them out)
#   make bench B=thd C=ss_cold   one bench at one corner
#   make crossings    the block benches once at each crossing, outside CI (crossings/ludra_crossings.toml)
#   make cells        regenerates the generated cells (capacitor arrays)
#   make layout       draws ludra_int1 into build/gds (make layout-png: its picture in doc/)
#   make records      the model's records in doc/records.md: test-mode periods over 1,000 capacitor
#                     mismatch draws and a long output spectrum at each corner
#   make plots        the datasheet's plots in doc/ from the runs of make typical (RUNS=folder C=corner)
#   make judge        the judge as the kit's transistor-level cells, build/judge/ludra_judge.spice

PYTHON ?= python3
CONFIG := signoff/ludra.toml
WHOLE := selftest dcgain response thd wakeup wakeup_late supply loops startup model
LOGIC := logic flow
BLOCKS := ota_ac cmfb_tran ota_wake bias_wake tg_ron swn_ron caps comp_decision clkgen_phases
B ?= response
C ?= tt

CROSSINGS := crossings/ludra_crossings.toml
JOBS ?= 2

.PHONY: deps typical test signoff blocks crossings bench cells layout layout-png records plots judge $(WHOLE) $(LOGIC) $(BLOCKS)

deps:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

typical: $(WHOLE) $(LOGIC)

# each bench in its own folder, as signoff sim empties its folder first
$(WHOLE): deps layout judge
	signoff sim $(CONFIG) $@ --corner $(C) --samples 0 --out build/typical/$@

$(LOGIC): deps
	signoff sim $(CONFIG) $@ --corner tt --samples 0 --out build/typical/$@

$(BLOCKS): deps
	signoff sim $(CONFIG) $@ --corner $(C) --samples 0 --out build/blocks/$@

blocks: $(BLOCKS)

# JOBS runs at a time, one thread each; the figures land in build/crossings/spec/table.md
crossings: deps
	signoff sim $(CROSSINGS) $(BLOCKS) --samples 0 -j $(JOBS) --out build/crossings

bench: deps layout judge
	signoff sim $(CONFIG) $(B) --corner $(C)

signoff: deps layout judge
	signoff run signoff/ludra_int1.toml
	signoff run $(CONFIG)

cells:
	$(PYTHON) tools/gen_caps.py

# the model bench at each corner, two at a time, into build/records; the record keeps failures
records: deps
	$(PYTHON) -m ludra.records --runs build/records --out doc/records.md --jobs 2

# The drawn first integrator and its picture; build/ holds the GDS, which is never committed.
PYTHON_EXE ?= python3

layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/ludra_int1.py build/gds/ludra_int1.gds

layout-png: layout
	klayout -zz -r layout/ludra_int1_png.py -rd gds=build/gds/ludra_int1.gds -rd png=doc/ludra_int1_layout.png

# The datasheet's plots, from the runs that make typical leaves (never from committed waveforms);
# a missing or stale run fails. PLOTS picks some of response spectrum wakeup selftest noise.
RUNS ?= build/typical
PLOTS ?=

plots: deps layout-png
	$(PYTHON) tools/plots.py --runs $(RUNS) --corner $(C) --out doc $(PLOTS)

# Yosys maps rtl/ludra_judge.sv to sky130_fd_sc_hd cells, and the kit's netlists of those cells
# are copied in, so the supply bench can hold the judge as transistors.
judge:
	$(PYTHON) tools/judge_netlist.py
