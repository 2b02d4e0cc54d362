# cupsenseram build and test

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
COSIM := build/cosim
TB_SOURCES := tb/macro_top.sv tb/macro_preset.svh rtl/cupsenseram_cal.sv

.PHONY: all netlists generate cosim layout test unit signoff pending clean column-both-states crossings hold-margins plots

all: netlists cosim layout

# GENERATED NETLISTS
# The committed outputs are typed out again into build/ and compared, so a
# stale copy fails here. Nothing in `make all` writes a committed file; after
# changing a generator, `make generate` writes them in place.
netlists:
	@mkdir -p build/generated
	tclsh scripts/gen_array.tcl build/generated/sram_array.spice
	tclsh scripts/gen_core.tcl build/generated/cupsenseram_core.spice
	tclsh scripts/gen_macro_harness.tcl build/generated/macro_harness.inc build/generated/macro_preset.svh
	tclsh scripts/gen_column_stimulus.tcl build/generated/column_stimulus.inc build/generated/column_reads.txt \
	    build/generated/column_both_stimulus.inc build/generated/column_both_reads.txt
	cmp build/generated/sram_array.spice spice/sram_array.spice
	cmp build/generated/cupsenseram_core.spice spice/cupsenseram_core.spice
	cmp build/generated/macro_harness.inc benches/macro_harness.inc
	cmp build/generated/macro_preset.svh tb/macro_preset.svh
	cmp build/generated/column_stimulus.inc benches/column_stimulus.inc
	cmp build/generated/column_reads.txt benches/column_reads.txt
	cmp build/generated/column_both_stimulus.inc benches/column_both_stimulus.inc
	cmp build/generated/column_both_reads.txt benches/column_both_reads.txt

generate:
	tclsh scripts/gen_array.tcl spice/sram_array.spice
	tclsh scripts/gen_core.tcl spice/cupsenseram_core.spice
	tclsh scripts/gen_macro_harness.tcl benches/macro_harness.inc tb/macro_preset.svh
	tclsh scripts/gen_column_stimulus.tcl benches/column_stimulus.inc benches/column_reads.txt \
	    benches/column_both_stimulus.inc benches/column_both_reads.txt

# LAYOUT
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/colread.tcl

# CO-SIMULATION
cosim: $(COSIM)/macro.vvp $(COSIM)/macro_rw.vvp $(COSIM)/macro_standby.vvp

$(COSIM)/macro.vvp: $(TB_SOURCES)
	@mkdir -p $(COSIM)
	iverilog -g2012 -Wall -I tb -o $@ -P macro_top.MODE=0 -P macro_top.PERIOD_NS=10.0 tb/macro_top.sv rtl/cupsenseram_cal.sv

$(COSIM)/macro_rw.vvp: $(TB_SOURCES)
	@mkdir -p $(COSIM)
	iverilog -g2012 -Wall -I tb -o $@ -P macro_top.MODE=1 -P macro_top.PERIOD_NS=100.0 -P macro_top.CAL_PERIOD_NS=10.0 tb/macro_top.sv rtl/cupsenseram_cal.sv

$(COSIM)/macro_standby.vvp: $(TB_SOURCES)
	@mkdir -p $(COSIM)
	iverilog -g2012 -Wall -I tb -o $@ -P macro_top.MODE=2 -P macro_top.PERIOD_NS=10.0 tb/macro_top.sv rtl/cupsenseram_cal.sv

# TESTS
# signoff/pending is printed whatever the verdict
# Runs at once are bounded by memory (scripts/jobs.tcl), not by cores.
RUN_SIGNOFF = jobs=$$(tclsh scripts/jobs.tcl) || exit 1; \
	status=0; for c in $(CONFIGS); do signoff run -j $$jobs $$c || status=1; done

test: all unit
	@$(RUN_SIGNOFF); \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

unit:
	@mkdir -p build
	@passed=0; failed=0; status=0; \
	for t in tests/test_*.tcl; do \
	    echo "== $$t"; tclsh $$t > build/unit.log 2>&1 || status=1; cat build/unit.log; \
	    line=$$(tail -n 1 build/unit.log); \
	    case "$$line" in *" passed, "*" failed") \
	        passed=$$((passed + $${line%% passed*})); f=$${line#*passed, }; failed=$$((failed + $${f%% failed*}));; \
	        *) status=1;; esac; \
	done; echo "unit: $$passed passed, $$failed failed"; exit $$status

signoff: all
	@$(RUN_SIGNOFF); exit $$status

# SWEEPS OUTSIDE CI
# Long runs whose results are recorded in doc/notes/column.md and
# doc/notes/crossings.md, and the input hold margins in doc/notes/timing.md.
# At most three column runs at once.
column-both-states: all
	@mkdir -p build/sweeps
	@status=0; signoff sim sweeps/sweeps.toml column_both --corner tt,fs_cold --samples 30 -j 3 \
	    --out build/sweeps/column_both > build/sweeps/column_both.log 2>&1 || status=1; \
	cat build/sweeps/column_both.log; exit $$status

crossings: all
	@mkdir -p build/sweeps
	@status=0; tclsh scripts/crossings.tcl build/sweeps/crossings > build/sweeps/crossings.log 2>&1 || status=1; \
	cat build/sweeps/crossings.log; exit $$status

hold-margins: all
	@mkdir -p build/sweeps
	@status=0; signoff sim sweeps/sweeps.toml hold --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 -j 3 \
	    --out build/sweeps/hold > build/sweeps/hold.log 2>&1 || status=1; \
	cat build/sweeps/hold.log; exit $$status

# DATASHEET PLOTS
# From a finished sign-off run: make plots SPEC=<run>/build/signoff/cupsenseram/spec RUN="<run label>"
SPEC ?= build/signoff/cupsenseram/spec
RUN ?= sign-off run in build/
plots:
	tclsh scripts/plot_figures.tcl $(SPEC) "$(RUN)" build/plots
	cp build/plots/energy_access.png build/plots/tap_swings.png build/plots/sa_offsets.png doc/

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
