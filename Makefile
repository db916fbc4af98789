CELLS := bitcell precharge preamp trim_dac sense_latch sense_column write_driver input_latch predecoder row_driver control bias
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory'
PYTHON ?= python3

.PHONY: all setup netlists rtl test pytest signoff pending read plots clean

MACRO_BENCHES := checkerboard inverse words access current leakage

all: netlists netlist/array.spice netlist/line_buffer.spice $(MACRO_BENCHES:%=benches/%.sp) rtl

netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) cells/xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\*\*.ends' $@ || { echo "xschem wrote no whole netlist for $*"; rm -f $@; exit 1; }
	@! grep -H 'IS MISSING' $@ || { rm -f $@; exit 1; }

netlist/array.spice: scripts/write_array.py
	$(PYTHON) scripts/write_array.py > $@

cells/input_latch.sch cells/predecoder.sch cells/row_driver.sch cells/control.sch &: scripts/write_periphery.py scripts/schematic.py
	$(PYTHON) scripts/write_periphery.py

cells/preamp.sch cells/trim_dac.sch cells/sense_latch.sch cells/bias.sch cells/sense_column.sch &: scripts/write_sense_cells.py scripts/schematic.py
	$(PYTHON) scripts/write_sense_cells.py

netlist/line_buffer.spice: scripts/write_line_buffer.py
	$(PYTHON) scripts/write_line_buffer.py > $@

$(MACRO_BENCHES:%=benches/%.sp) &: scripts/write_macro_benches.py
	$(PYTHON) scripts/write_macro_benches.py

rtl: build/rtl/trim_search.vvp build/rtl/trim_search_1.vvp

build/rtl/trim_search.vvp: rtl/trim_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# one column, for the benches that run the search against one sense column
build/rtl/trim_search_1.vvp: rtl/trim_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Ptrim_search.COLUMNS=1 -o $@ $<

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy
	mkdir -p $(HOME)/.xschem

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/line_buffer.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all pytest
	status=0; signoff run signoff/line_buffer.toml || status=$$?; $(MAKE) -s pending; exit $$status

read: all
	signoff sim signoff/line_buffer.toml access --corner tt

# needs matplotlib and a finished snm run of the worst point
plots:
	signoff sim signoff/line_buffer.toml snm --corner fs --at temp=85 --samples 20
	$(PYTHON) scripts/plot_butterfly.py build/signoff/line_buffer.sim.snm/spec/snm/fs_temp_85.0_vdd_1.08_sample_3 doc/plots/butterfly.png "fs, 1.08 V, 85 C, sample 3"

clean:
	rm -rf build
