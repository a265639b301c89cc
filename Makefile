# Capravo: build, simulate and sign off. `make test` is what CI runs.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
# The Python with the klayout module (the layout, its rule check and its PNG).
PYTHON_EXE ?= $(error PYTHON_EXE is not set: it names the Python that has the klayout module)
# Configurations that signoff runs whole; the limits and corners files are parts that they include.
CONFIGS := $(filter-out signoff/%.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all layout build sim unit test signoff pending rules plot crossings sweep-bands sweep-vct sweep-sharedref noise curves lock clean

all: test

# The drawn blocks: layout/BLOCK.py writes build/layout/BLOCK.gds with the kit's PCells (KLayout, SG13_dev),
# and layout/lef.py its abstract view build/layout/BLOCK.lef from the GDS and the block's subcircuit.
# The kit's PCell library writes its preprocessed modules under a fixed name in the temporary folder, so
# each copy of the project (signoff builds the planted faults' copies side by side) gets its own.
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
	$(PYTHON_EXE) layout/lef.py build/layout/core.gds spice/core.sp build/layout/core.lef
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py
	$(PYTHON_EXE) layout/lef.py build/layout/bias.gds spice/bias.sp build/layout/bias.lef
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/prescaler.py
	$(PYTHON_EXE) layout/lef.py build/layout/prescaler.gds spice/prescaler.sp build/layout/prescaler.lef
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/outbuf.py
	$(PYTHON_EXE) layout/lef.py build/layout/outbuf.gds spice/outbuf.sp build/layout/outbuf.lef
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/logicsw.py
	$(PYTHON_EXE) layout/lef.py build/layout/logicsw.gds spice/logicsw.sp build/layout/logicsw.lef

# The core's extraction for the macro's benches: signoff's own (Magic, capacitance), its MOS fingers
# merged into the schematic's multi-finger devices by layout/merge.py. The routed self-test logic and
# the model's fit join this target as they are built.
build: layout selftest
	signoff extract signoff/core.toml core
	$(PYTHON) layout/merge.py build/extracted/core.spice build/extracted/core_merged.spice

# The self-test logic: the kit's stock OpenROAD flow on rtl/selftest.sv (flow/run.py; about 2 CPU-minutes
# on two threads), then the routed netlist as a SPICE subcircuit of kit cells (flow/to_spice.py), twice:
# build/flow/selftest.sp with each net's routed capacitance for simulation, selftest_lvs.sp cells only for
# the top's LVS. The flow runs again only when the logic's or the flow's files differ in content from its
# last run's.
.PHONY: selftest
selftest:
	$(PYTHON) -m flow.run --if-changed
	$(PYTHON) -m flow.to_spice

# The main job: the whole macro at the typical corner; prints f(OUT), f(DIV8) and the supply current.
# It builds what it simulates first: the core's layout and extraction, and the routed self-test logic.
sim: build
	signoff sim signoff/capravo.toml macro --corner tt

# The tests of the project's own measurement code.
unit:
	$(PYTHON) -m pytest -q tests

# The check of every landing: unit tests, the pending list, then signoff run whole on each configuration.
test: build unit rules pending signoff

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The self-test logic's bench and reset test in Icarus (signoff's bench rtl), on the logic as the flow
# builds it: -DSYNTHESIS, with the kit's clock-entry cells sg13g2_and2_1 and sg13g2_lgcp_1 copied from
# the kit's Verilog (its other cells hold specify forms that Icarus refuses). Prints failures = N and
# reset_unknowns = N; a missing tool or file, a compile error, a crash or a missing line fails.
.PHONY: rtl
RTL_OUT ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/rtl)
KIT_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_KIT := $(RTL_OUT)/kit_cells.v $(KIT_V)/sg13g2_udp.v
rtl:
	mkdir -p $(RTL_OUT)
	awk '/^`timescale/ {ts = $$0} /^module sg13g2_(and2_1|lgcp_1) / {p = 1; print ts; print "`celldefine"} \
	  p {print} /^endmodule/ {if (p) print "`endcelldefine"; p = 0}' $(KIT_V)/sg13g2_stdcell.v > $(RTL_OUT)/kit_cells.v
	test "$$(grep -c '^module' $(RTL_OUT)/kit_cells.v)" = 2
	iverilog -g2012 -DSYNTHESIS -I model -o $(RTL_OUT)/bench.vvp tb/selftest_tb.sv model/capravo.sv rtl/selftest.sv $(RTL_KIT)
	iverilog -g2012 -DSYNTHESIS -o $(RTL_OUT)/reset.vvp tb/selftest_reset_tb.sv rtl/selftest.sv $(RTL_KIT)
	vvp -n $(RTL_OUT)/bench.vvp > $(RTL_OUT)/bench.log
	vvp -n $(RTL_OUT)/reset.vvp > $(RTL_OUT)/reset.log
	cat $(RTL_OUT)/bench.log $(RTL_OUT)/reset.log | grep -v '\$$finish called' || true
	grep -q '^failures = [0-9][0-9]*$$' $(RTL_OUT)/bench.log
	grep -q '^reset_unknowns = [0-9][0-9]*$$' $(RTL_OUT)/reset.log

# Every configuration runs, side by side, each into its own log (printed whole once it ends), and any that
# fails fails the target at the end. The configurations share the machine's cores: the small ones end
# while the macro's long benches still run.
signoff:
	@mkdir -p build; rm -f build/signoff-*.rc build/signoff-*.log; failed=""; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.rc ) & pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config =="; cat build/signoff-$$name.log; \
	  [ "$$(cat build/signoff-$$name.rc 2>/dev/null)" = 0 ] || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed on:$$failed"; exit 1; fi

lock:
	signoff lock

# The project's own check of LU.b and the wide-metal spacing rules on the drawn blocks.
rules: layout
	$(PYTHON_EXE) layout/rules.py build/layout/core.gds core
	$(PYTHON_EXE) layout/rules.py build/layout/bias.gds bias
	$(PYTHON_EXE) layout/rules.py build/layout/prescaler.gds prescaler
	$(PYTHON_EXE) layout/rules.py build/layout/outbuf.gds outbuf
	$(PYTHON_EXE) layout/rules.py build/layout/logicsw.gds logicsw

# The core's and the prescaler's layouts as small PNGs for the docs (committed; written by layout/plot.py), with the band
# row enlarged under it (its box written by layout/core.py beside the GDS).
plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds core doc/core-layout.png $$(cat build/layout/core.row)
	$(PYTHON_EXE) layout/plot.py build/layout/prescaler.gds prescaler doc/prescaler-layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/bias.gds bias doc/bias-layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/outbuf.gds outbuf doc/outbuf-layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/logicsw.gds logicsw doc/logicsw-layout.png

# Each block's shortest bench at the crossings outside the corners; results in doc/crossings.md.
XCORNERS := ff_hot_lowv,ss_cold_bcs,ff_cold_wcs
# A miss in one step (signoff sim exits non-zero) does not stop the others: make prints it as an
# ignored error, and the run is recorded in doc/crossings.md, misses too.
crossings:
	-signoff sim sweeps/crossings.toml tune duty macro startup --corner $(XCORNERS) --out build/crossings/main
	-signoff sim sweeps/crossings.toml bands --corner ss_cold,ff_cold,$(XCORNERS) --out build/crossings/bands
	signoff sim sweeps/crossings.toml powerdown --corner ff_hot_lowv,ff_cold_wcs --out build/crossings/powerdown

# Longer sweeps, outside CI; their results are recorded in doc/sweeps.md.
sweep-bands:
	signoff sim signoff/capravo.toml bands16 --corner tt --out build/sweep-bands
sweep-vct:
	signoff sim signoff/capravo.toml vctcurve --corner tt --out build/sweep-vct
# The datasheet's curves (doc/curve-*.png, committed) from the last `make signoff` and `make sweep-bands`;
# needs matplotlib, which CI does not use.
curves:
	$(PYTHON) doc/curves.py build/signoff/capravo/spec build/sweep-bands/spec

# The bias path's share of the clock's phase noise (an estimate from .noise); the datasheet records it.
noise:
	signoff sim signoff/capravo.toml noise --corner tt --out build/noise
# Two macros on one mirror bank, one sleeping and waking (R15); the datasheet records it.
sweep-sharedref:
	signoff sim signoff/capravo.toml sharedref --corner tt,ff_hot --out build/sharedref

# The model's typical parameter set, model/capravo_params.svh: the model bench's fit at tt, copied with
# two lines that name the run (the commit, and whether the files that the run reads held changes not yet
# committed). A missed
# row of the bench is printed and the fit is still copied; a bench that wrote no fit stops the target.
.PHONY: model-params
model-params:
	signoff sim signoff/capravo.toml model --corner tt --out build/model-params || echo "model-params: the bench's row is missed (above); its fit is copied"
	test -s build/model-params/spec/model/tt/capravo_params.svh
	{ echo "// Copied by make model-params from the model bench's run \`signoff sim signoff/capravo.toml model --corner tt\`"; \
	  echo "// on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- capravo benches spice layout model/capravo.sv model/model_tb.sv signoff/capravo.toml || echo ' with changes not yet committed'), $$(date -u +%F); its folder was build/model-params."; \
	  cat build/model-params/spec/model/tt/capravo_params.svh; } > model/capravo_params.svh

clean:
	rm -rf build .pytest_cache
