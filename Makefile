PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables sizing osc model test unit gds layout-plot plots signoff pending trim-tt startup-tt supply-split mismatch-split crossings clean

all: tables

tables:
	$(PYTHON) -m sizing.tables

sizing: tables
	$(PYTHON) -m sizing

osc:
	signoff sim signoff/rcosc.toml osc --corner tt

# the model alone, from the parameters that the model bench wrote at tt
model:
	@mkdir -p build/model
	iverilog -g2012 -I model/tt -s rcosc_tb -o build/model/rcosc_tb.vvp model/rcosc.sv model/rcosc_tb.sv
	vvp -n build/model/rcosc_tb.vvp | grep '^code' > build/model/icarus.txt
	verilator --binary --timing --sched-zero-delay --build-jobs 1 -Imodel/tt --top-module rcosc_tb -Mdir build/model/obj \
		model/rcosc.sv model/rcosc_tb.sv > build/model/verilator.log
	build/model/obj/Vrcosc_tb | grep '^code' > build/model/verilator.txt
	diff build/model/icarus.txt build/model/verilator.txt && cat build/model/icarus.txt

unit:
	$(PYTHON) -m pytest -q -rx tests

gds:
	$(PYTHON) -m layout.draw

layout-plot: gds
	$${PYTHON_EXE:-python3} -m layout.plot doc/layout.png

plots:
	$(PYTHON) -m thistle.plots build/signoff/rcosc doc

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit pending model gds signoff

trim-tt:
	$(PYTHON) -m thistle.trim --corner tt

startup-tt:
	signoff sim signoff/rcosc.toml startup --corner tt

supply-split:
	@mkdir -p build
	@for corner in tt ss_cold ff_hot; do $(PYTHON) -m sizing.split supply --corner $$corner || exit 1; done | tee build/supply-split.txt

mismatch-split:
	@mkdir -p build
	$(PYTHON) -m sizing.split mismatch | tee build/mismatch-split.txt

crossings:
	@mkdir -p build
	$(PYTHON) -m sizing.crossings | tee build/crossings.txt

clean:
	rm -rf build
