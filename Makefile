CELLS := bias preamp allpass gilbert bbfilter slicer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/ophfsk.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: all netlists core rx layout picture rtl logic flow lock test unit signoff check demo sim crossings plots model-ber model-sweep model-fits model-cal mismatch clean

all: netlists core rx layout rtl

netlists: $(NETLISTS)

# the drawn core's schematic: both leaf netlists and the level above them
core: build/core/disc_core.spice

build/core/disc_core.spice: build/xschem/allpass.spice build/xschem/gilbert.spice spice/disc_core.spice
	@mkdir -p build/core
	cat $^ > $@

# the receive chain's schematic: with every leaf netlist for its own sign-off, and with the two
# leaves that no other listed cell defines for the macro's, which lists the other leaves beside it
rx: build/rx/ophfsk_rx.spice build/rx/ophfsk_rx_level.spice

build/rx/ophfsk_rx.spice: $(NETLISTS) spice/ophfsk_rx.spice
	@mkdir -p build/rx
	cat $^ > $@

build/rx/ophfsk_rx_level.spice: build/xschem/allpass.spice build/xschem/gilbert.spice spice/ophfsk_rx.spice
	@mkdir -p build/rx
	cat $^ > $@

# several xschem runs at once need their undo in memory
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# every drawn cell, one magic script each; magic reads no terminal, so a script error ends the run
LAYOUTS := disc_core bias preamp bbfilter slicer ophfsk_rx
LEAF_SCRIPTS := layout/bias.tcl layout/preamp.tcl layout/allpass.tcl layout/gilbert.tcl layout/disc_core.tcl \
	layout/bbfilter.tcl layout/slicer.tcl

layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/ophfsk_rx.lef

build/layout/disc_core.gds: layout/allpass.tcl layout/gilbert.tcl

# the receive chain sources every leaf script, so a patched leaf rebuilds it; its script writes the LEF too
build/layout/ophfsk_rx.gds: $(LEAF_SCRIPTS)

# a LEF lost on its own is remade with its GDS
build/layout/ophfsk_rx.lef: build/layout/ophfsk_rx.gds
	@test -s $@ || { rm -f $<; $(MAKE) --no-print-directory $<; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/$*.log 2>&1
	@if grep -q '^Error' build/layout/$*.log || [ ! -s $@ ]; then \
	    cat build/layout/$*.log; rm -f $@; echo "magic did not finish $@"; exit 1; fi

# layout pictures for the documents, generated
picture: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ $(PICTURE_SIZE)

# the receive chain is four times as wide as it is tall
doc/ophfsk_rx_layout.png: PICTURE_SIZE = 1500x490

RTL := rtl/ophfsk_check.sv rtl/ophfsk_trim.sv rtl/ophfsk_logic.sv

rtl: build/rtl/ophfsk_logic.vvp

build/rtl/ophfsk_logic.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s ophfsk_logic -o $@ $(RTL)

# the logic's testbench around the model at each corner's fit, and its reset test
logic:
	bash tb/run.sh

# the logic through the stock OpenROAD flow
flow:
	bash flow/run.sh

lock:
	@test -d ../shared/lock || { echo "no ../shared/lock beside the project"; exit 1; }
	rsync -rl --exclude pending ../shared/lock/ .

unit:
	$(PYTHON) -m pytest -q tests

test: all unit

signoff: all
	signoff run $(CONFIG)

# every configuration in signoff/ at once, each logged apart, then the open items
check: test
	@mkdir -p build/check; rm -f build/check/*; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; } & \
	done; wait; \
	status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/check/$$name.log; \
	    [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

demo: all
	signoff sim $(CONFIG) prbs --corner $(CORNER)

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# crossings of the corners, outside CI
crossings: all
	bash crossings/run.sh $(BENCHES)

# prbs at 10 and 5 mV on 16 fixed-seed mismatch samples at the slow and fast corners, outside CI
JOBS ?= 4
mismatch: all
	signoff sim $(CONFIG) prbs --corner slow,fast --samples 16 -j $(JOBS) --out build/mismatch/prbs
	signoff sim $(CONFIG) prbs_5mv --corner slow,fast --samples 16 -j $(JOBS) --out build/mismatch/prbs_5mv

# long runs of the real-number model at each corner, outside CI
model-ber: all
	$(PYTHON) model/long_runs.py ber

model-sweep: all
	$(PYTHON) model/long_runs.py sweep

# each corner's fit as parameter assignments in model/fits, committed
model-fits: all
	$(PYTHON) model/long_runs.py fits

# the logic's trim search around the model, with and without the noise estimate, outside CI
model-cal: all
	$(PYTHON) model/long_runs.py cal

# datasheet curves from design-time runs and the model's long runs, outside CI
plots: all
	signoff sim $(CONFIG) lag_sweep --corner typical --out build/plots/lag
	signoff sim $(CONFIG) supply_sweep --corner typical,slow,fast --at vdd=1.6,1.7,1.8,1.9,1.98 -j 3 --out build/plots/supply
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
