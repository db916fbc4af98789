CELLS := bitcell precharge preamp trim_dac sense_latch sense_column write_driver input_latch predecoder row_driver control bias
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory'
PYTHON ?= python3

.PHONY: all setup netlists rtl test pytest signoff pending read plots clean layout

MACRO_BENCHES := checkerboard inverse words access current leakage calibration startup

all: netlists netlist/array.spice netlist/line_buffer.spice $(MACRO_BENCHES:%=benches/%.sp) rtl

netlists: $(CELLS:%=build/cells/%.spice)

# the column's netlist holds its parts' subcircuits
build/cells/sense_column.spice: cells/precharge.sch cells/preamp.sch cells/trim_dac.sch cells/sense_latch.sch

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) cells/xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\*\*.ends' $@ || { echo "xschem wrote no whole netlist for $*"; rm -f $@; exit 1; }
	@! grep -H 'IS MISSING' $@ || { rm -f $@; exit 1; }

netlist/array.spice: scripts/write_array.py
	$(PYTHON) scripts/write_array.py > $@

netlist/line_buffer.spice: scripts/write_line_buffer.py
	$(PYTHON) scripts/write_line_buffer.py > $@

$(MACRO_BENCHES:%=benches/%.sp) &: scripts/write_macro_benches.py
	$(PYTHON) scripts/write_macro_benches.py

layout: build/layout/sense_column.gds build/layout/bias.gds

build/layout/sense_column.gds: layout/sense_column.tcl layout/draw.tcl $(patsubst %,build/cells/%.spice,precharge preamp trim_dac sense_latch)
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< < /dev/null > build/layout/magic.log
	@test -f $@ || test -n "$(PART)" || { grep -i error build/layout/magic.log; exit 1; }

build/layout/bias.gds: layout/bias.tcl layout/draw.tcl scripts/extblock.py build/cells/bias.spice
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< < /dev/null > build/layout/bias.log
	@test -f $@ || { grep -i error build/layout/bias.log; exit 1; }
	$(PYTHON) scripts/extblock.py $@ || { rm -f $@; exit 1; }

rtl: build/rtl/trim_search.vvp build/rtl/trim_search_1.vvp build/rtl/trim_search_ports.vvp

build/rtl/trim_search.vvp: rtl/trim_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# one column, for the benches that run the search against one sense column
build/rtl/trim_search_1.vvp: rtl/trim_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Ptrim_search.COLUMNS=1 -o $@ $<

# the search with a port for each column's code, for the macro's calibration bench
build/rtl/trim_search_ports.vvp: rtl/trim_search.sv benches/trim_search_ports.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s trim_search_ports -o $@ $^

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy
	mkdir -p $(HOME)/.xschem

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/line_buffer.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all layout pytest
	status=0; signoff run signoff/line_buffer.toml || status=$$?; \
	signoff run signoff/sense_column.toml || status=$$?; $(MAKE) -s pending; exit $$status

read: all
	signoff sim signoff/line_buffer.toml access --corner tt

# needs matplotlib and KLayout's Python module
plots:
	signoff sim signoff/line_buffer.toml snm --corner fs --at temp=85 --samples 20
	$(PYTHON) scripts/plot_butterfly.py build/signoff/line_buffer.sim.snm/spec/snm/fs_temp_85.0_vdd_1.08_sample_3 doc/plots/butterfly.png "fs, 1.08 V, 85 C, sample 3"
	$(MAKE) layout
	$(PYTHON) scripts/plot_layout.py

clean:
	rm -rf build
