PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LEAVES := bias unit switch driver clkbuf
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists logic model flow stimulus layout hold test pytest rules signoff-core signoff-driver signoff-clkbuf signoff-bias signoff-macro clean
all: netlists netlist/core.spice logic model stimulus layout build/wires.spice

# leaf cells
netlists: $(NETLISTS)

build/%.spice: schematic/%.sch | build
	mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.tmp $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/$*.tmp > $@
	rm build/$*.tmp
	grep -q '^\.subckt $* ' $@

# the switch's symbol carries its default unit count onto the .subckt line
build/switch.spice: schematic/switch.sym

netlist/core.spice: netlist/core.py
	$(PYTHON) netlist/core.py > $@.tmp && mv $@.tmp $@

# bench sources
stimulus: build/stimulus/function.spice

build/stimulus/function.spice: benches/stimulus.py
	$(PYTHON) benches/stimulus.py build/stimulus

# logic
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

logic: build/ctrl_cosim.so build/ctrl_cells.spice

CTRL_SOURCES := rtl/ctrl.sv rtl/clock_gate.sv

# vlnggen names the library after a .v source, so with only .sv it writes '.so'
build/ctrl_cosim.so: rtl/ctrl_cosim.sv $(CTRL_SOURCES) | build
	rm -rf build/vlnggen && mkdir build/vlnggen
	cd build/vlnggen && ngspice vlnggen -- --top-module ctrl_cosim $(abspath $^) > vlnggen.log 2>&1
	test -s build/vlnggen/.so || { tail -n 20 build/vlnggen/vlnggen.log; false; }
	mv build/vlnggen/.so $@

build/ctrl_cells.spice: $(CTRL_SOURCES) netlist/ctrl_cells.py | build
	$(PYTHON) netlist/ctrl_cells.py $(STDCELL) $(CTRL_SOURCES) > $@.tmp && mv $@.tmp $@

# ctrl through the stock OpenROAD flow; signoff runs the same script as the bench flow
flow:
	bash flow/ctrl.sh

# real-number model and its harness; the model bench runs the binary with
# each corner's parameter file
MODEL_SOURCES := model/harness.sv model/iritxdac_model.sv $(CTRL_SOURCES)

model: build/model/Vharness

build/model/Vharness: $(MODEL_SOURCES) | build
	rm -rf build/model
	verilator --binary --timing -Wno-fatal -O2 --top-module harness --Mdir build/model -j 2 $(MODEL_SOURCES) > build/model.log 2>&1 \
		|| { tail -n 30 build/model.log; false; }

# layout
# Each script writes its own folder of Magic cells under build/layout, so the
# three can run side by side.
LAYOUTS := core driver clkbuf bias

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/paint.tcl | build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout_$*.log 2>&1
	test -s $@ || { tail -n 20 build/layout_$*.log; false; }
	$(FINISH_$*)

# Magic writes the bias's rppd resistors without their EXTBlock
FINISH_bias = $(PYTHON_EXE) layout/extblock.py $@
build/layout/bias.gds: layout/extblock.py

# top-level wire loads from the floorplan, for every deck that holds the drivers
build/wires.spice: layout/floorplan.py $(LAYOUTS:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/floorplan.py $(LAYOUTS:%=build/layout/%.gds) > $@.tmp && mv $@.tmp $@

# The datasheet's layout plots, captioned with the run whose GDS they show:
#   make doc/driver_layout.png RUN="CI run of <date> on commit <hash>"
LAYOUT_PLOT_WIDTH_core = 1200
LAYOUT_PLOT_WIDTH_driver = 400
LAYOUT_PLOT_WIDTH_clkbuf = 800
LAYOUT_PLOT_WIDTH_bias = 1200
doc/%_layout.png: build/layout/%.gds layout/plot.py doc/curves.py
	@test -n "$(RUN)" || { echo 'name the run whose GDS this is: RUN="CI run of <date> on commit <hash>"'; false; }
	$(PYTHON_EXE) layout/plot.py $< build/$*_layout_plot.png --width $(LAYOUT_PLOT_WIDTH_$*)
	$(PYTHON) doc/curves.py layout --run "$(RUN)" --gds $< -o $@ build/$*_layout_plot.png

build:
	mkdir -p build

# The hold bench (en raised with the clock stopped) has no row of the
# specification, so signoff run leaves it out; it runs here at every corner,
# and the deck fails its run when mid-scale is not held.
hold: all
	signoff sim signoff/iritxdac.toml hold --corner tt,ss_cold,ff_hot --out build/hold

# The tests, the rule check, the hold bench and the five configurations run
# side by side, each target's output printed whole when it ends.
test: all
	$(MAKE) --output-sync=target -j8 pytest rules hold signoff-core signoff-driver signoff-clkbuf signoff-bias signoff-macro

pytest: all
	$(PYTHON) -m pytest -q -n auto tests

rules: all
	for name in $(LAYOUTS); do $(PYTHON_EXE) layout/rules.py build/layout/$$name.gds || exit 1; done

signoff-core: all
	signoff run signoff/core.toml

signoff-driver: all
	signoff run signoff/driver.toml

signoff-clkbuf: all
	signoff run signoff/clkbuf.toml

signoff-bias: all
	signoff run signoff/bias.toml

signoff-macro: all
	signoff run signoff/iritxdac.toml

clean:
	rm -rf build spec
