# ------------------------------------------------------------------------------
# Makefile   Simulation, trim and sign-off targets of garlowpass
# ------------------------------------------------------------------------------

CONFIG   := signoff/garlowpass.toml
PYTHON   ?= python3
CORNER   ?= tt
CORNERS  := tt slow_cold fast_hot
WORKERS  ?= $(shell nproc 2>/dev/null || echo 2)
BLOCKS   := ddcc ddcc_start cf midrail bias trimarray capacitors
FILTER   := tran thd stb power offset noise trim
REVIEW   := sweep codestep
BENCHES  := $(BLOCKS) $(FILTER) $(REVIEW)

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
LEAVES   := $(filter-out build/layout/garlowpass.gds,$(LAYOUTS))
REGISTER := build/flow/results/sky130hd/trim_register/base

.PHONY: typ corners trim check test signoff netlist register-netlist mc layout pex model datasheet

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

typ: netlist layout
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

corners: netlist layout
	@for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

trim: netlist pex
	$(PYTHON) -m trim.tester --corner $(CORNER)

mc: netlist layout
	$(PYTHON) -m trim.mismatch

netlist/trimarray.spice: netlist/trimarray.py
	$(PYTHON) netlist/trimarray.py > $@

# Register as the stock flow's gates. signoff compares the committed netlist
# with this one, and make register-netlist renews it.
build/netlist/trim_register.spice: rtl/trim_register.sv flow/config.mk flow/constraint.sdc netlist/trim_register.py
	@mkdir -p $(@D)
	$(PYTHON) netlist/trim_register.py "$$($(PYTHON) flow/bench.py --synthesis-only build/synthesis)" > $@.new
	@mv $@.new $@

register-netlist: build/netlist/trim_register.spice
	cp $< netlist/trim_register.spice

netlist: netlist/trimarray.spice build/netlist/trim_register.spice

# The macro's LVS netlist: the filter without its wire-load estimates, whose
# wires the macro draws, with every leaf cell and the routed register.
build/netlist/garlowpass_macro.spice: netlist/garlowpass.spice $(wildcard netlist/*.spice) $(REGISTER)/6_final.v netlist/trim_register.py
	@mkdir -p $(@D)
	{ grep -v '^Cw_' netlist/garlowpass.spice; \
	  cat $(filter-out netlist/garlowpass.spice netlist/trim_register.spice,$(wildcard netlist/*.spice)); \
	  $(PYTHON) netlist/trim_register.py --routed $(REGISTER)/6_final.v; } > $@.new
	@mv $@.new $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "make layout: $< wrote no $@" >&2; exit 1; }

# Register routed by the stock flow, which the macro places whole
$(REGISTER)/6_final.gds $(REGISTER)/6_final.v: rtl/trim_register.sv flow/config.mk flow/constraint.sdc flow/io.tcl
	$(PYTHON) flow/bench.py

build/layout/garlowpass.gds: $(LEAVES) $(REGISTER)/6_final.gds

# The trim array's script takes its sizes from the generated netlist.
build/layout/trimarray.gds: netlist/trimarray.spice

layout: $(LAYOUTS) build/netlist/garlowpass_macro.spice

# Capacitance only, as signoff extracts for its own runs
pex: layout
	@for cell in $(patsubst build/layout/%.gds,%,$(LEAVES)); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	done
	signoff extract signoff/macro.toml garlowpass

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: netlist
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each into its own log, since one alone
# leaves cores idle between its waves of trims. The logs are printed after
# all have ended, the filter's last so that its verdict is the last line.
SIGNOFF_RUNS := cf ddcc trimarray capacitors midrail bias macro crossings garlowpass

signoff: netlist layout
	@mkdir -p build/logs
	@for run in $(SIGNOFF_RUNS); do \
	  ( signoff run signoff/$$run.toml > build/logs/signoff_$$run.log 2>&1; \
	    echo $$? > build/logs/signoff_$$run.status ) & \
	done; wait
	@status=0; for run in $(SIGNOFF_RUNS); do \
	  cat build/logs/signoff_$$run.log; \
	  test "$$(cat build/logs/signoff_$$run.status)" = 0 || status=1; \
	done; exit $$status

# The pytest cases run beside the configurations and print first.
check: netlist layout
	@mkdir -p build/logs
	@( $(PYTHON) -m pytest -q tests > build/logs/test.log 2>&1; echo $$? > build/logs/test.status ) & \
	for run in $(SIGNOFF_RUNS); do \
	  ( signoff run signoff/$$run.toml > build/logs/signoff_$$run.log 2>&1; \
	    echo $$? > build/logs/signoff_$$run.status ) & \
	done; wait
	@status=0; for run in test $(addprefix signoff_,$(SIGNOFF_RUNS)); do \
	  cat build/logs/$$run.log; \
	  test "$$(cat build/logs/$$run.status)" = 0 || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Model and datasheet
# ------------------------------------------------------------------------------

# The model bench at every corner at once, then the records too long for CI
model: netlist pex
	@mkdir -p build/model
	@for corner in $(CORNERS); do \
	  ( signoff sim $(CONFIG) model --corner $$corner --out build/model/signoff_$$corner \
	      > build/model/signoff_$$corner.log 2>&1; echo $$? > build/model/signoff_$$corner.status ) & \
	done; wait
	@status=0; for corner in $(CORNERS); do \
	  cat build/model/signoff_$$corner.log; \
	  test "$$(cat build/model/signoff_$$corner.status)" = 0 || status=1; \
	done; exit $$status
	$(PYTHON) -m model.records --workers $(WORKERS)

# From the latest sign-off runs in build/signoff
datasheet:
	$(PYTHON) doc/datasheet.py > doc/datasheet.md.new
	@mv doc/datasheet.md.new doc/datasheet.md
