# awasub build targets

RTL_DIR   := rtl
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/awasub_cal_cosim.so
CAL_RTL   := $(RTL_DIR)/awasub_cal_cosim.v $(RTL_DIR)/awasub_cal.sv

.PHONY: cosim lint clean test whole bench ci

CONFIG ?= signoff/awasub.toml
CORNER ?= tt

cosim: $(COSIM_LIB)

# vlnggen builds into the current folder and exits with status 0 even when
# Verilator fails, so we start from an empty object folder and check for the library.
$(COSIM_LIB): $(CAL_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(addprefix $(CURDIR)/,$(CAL_RTL)) > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

lint:
	verilator --lint-only -Wall $(CAL_RTL)

clean:
	rm -rf $(COSIM_DIR) build/gds

test:
	tclsh tests/run.tcl

# one bench at one corner, e.g. make bench BENCH=amp CORNER=ss_cold
# Benches simulate the extracted leaves, so the layouts are built first.
bench: cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

whole: cosim layout
	signoff sim $(CONFIG) whole --corner $(CORNER)

ci:
	.ci/run

# drawn leaves: one Magic script a leaf, run in build/gds so that Magic's scratch files stay there
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := awasub_sampler awasub_oos_amp awasub_trim_dac awasub_latch awasub_clkgen awasub_bias

.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# Magic writes no fill-exclusion layers, so each script lists its boxes in CELL.nofill and
# scripts/nofill.py writes build/gds/chip/CELL.gds with them added. Signoff extracts the GDS
# without them, because Magic reads them back as obstructions that capture the wiring capacitance.
build/gds/%.gds: layout/%.tcl scripts/nofill.py
	mkdir -p build/gds/chip
	rm -f $@ build/gds/chip/$*.gds build/gds/$*.nofill
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	test -f $@ || { tail -n 20 build/gds/$*.log; exit 1; }
	test -f build/gds/$*.nofill || { echo "$<: no fill-exclusion boxes written"; rm -f $@; exit 1; }
	$(PYTHON_EXE) scripts/nofill.py $@ build/gds/$*.nofill build/gds/chip/$*.gds || { rm -f $@; exit 1; }

# wiring capacitance of each drawn leaf's differential pairs, from the extraction that the benches
# simulate; every pair must agree within 1 % or 0.1 fF
.PHONY: balance
balance: layout
	signoff extract signoff/awasub.toml $(LAYOUT_CELLS) > build/extract.log 2>&1 || { cat build/extract.log; exit 1; }
	status=0; \
	tclsh scripts/pair_caps.tcl build/extracted/awasub_sampler.spice sp/sn rfp/rfn || status=1; \
	tclsh scripts/pair_caps.tcl build/extracted/awasub_oos_amp.spice sp/sn gp/gn ap/an outp/outn || status=1; \
	tclsh scripts/pair_caps.tcl build/extracted/awasub_trim_dac.spice ap/an || status=1; \
	tclsh scripts/pair_caps.tcl build/extracted/awasub_latch.spice \
		inp/inn preamp_p/preamp_n foot_p/foot_n latch_p/latch_n || status=1; \
	exit $$status

# the chip views in build/gds/chip, which carry the fill-exclusion layers, through the kit's DRC
.PHONY: chip-drc
chip-drc: layout
	signoff run layout/chip.toml --only drc --out build/chip_drc > build/chip_drc.log 2>&1; \
	status=$$?; cat build/chip_drc.log; \
	[ $$status -eq 0 ] && grep -q "^PASS  drc" build/chip_drc.log

# the short benches at the crossing corners, outside CI; benches/crossings.toml holds the corners
.PHONY: crossings
crossings: layout cosim
	signoff sim benches/crossings.toml track s11 amp dac clkgen latch bias -j 4 --out build/crossings

# offset bench with 30 mismatch samples at ff_hot, outside CI; benches/offset_spread.toml holds the rows
.PHONY: offset-spread
offset-spread: layout cosim
	signoff sim benches/offset_spread.toml offset --corner ff_hot -j 3 --out build/offset_spread

# the comparator over input common modes of 0.30 to 0.45 V, 10 samples at each corner, outside CI
.PHONY: latch-sweep
latch-sweep: layout
	signoff sim benches/latch_sweep.toml latch -j 4 --out build/latch_sweep

# vcm settling at power-up against the input coupling capacitance, outside CI
.PHONY: vcm-settle
vcm-settle: layout
	signoff sim benches/vcm_settle.toml vcm_settle -j 3 --out build/vcm_settle

# the search with a tone on the pins, at several levels and phases at tt, outside CI
.PHONY: tone-search
tone-search: layout cosim
	signoff sim benches/tone_search.toml tone_search -j 4 --out build/tone_search

# layout pictures in doc/, from the built GDS
.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/awasub_sampler.gds doc/awasub_sampler_layout.png
	$(PYTHON_EXE) scripts/layout_png.py --width 480 build/gds/awasub_oos_amp.gds doc/awasub_oos_amp_layout.png
	$(PYTHON_EXE) scripts/layout_png.py --width 1400 build/gds/awasub_sampler.gds:270 build/gds/awasub_oos_amp.gds:270 doc/awasub_core_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/gds/awasub_trim_dac.gds doc/awasub_trim_dac_layout.png
	$(PYTHON_EXE) scripts/layout_png.py --width 480 build/gds/awasub_latch.gds doc/awasub_latch_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/gds/awasub_clkgen.gds doc/awasub_clkgen_layout.png
	$(PYTHON_EXE) scripts/layout_png.py --width 1400 build/gds/awasub_bias.gds doc/awasub_bias_layout.png

# real-number model records at the typical corner's figures, outside CI; doc/model_records.rst holds them
.PHONY: model-records
model-records:
	tclsh scripts/model_records.tcl build/records

# datasheet: the row table and the plots in doc/, from a sign-off run of awasub.toml, the model records
# and the offset spread. RUN names the sign-off run in the table's note and in the plots.
SIGNOFF_OUT ?= build/signoff/awasub
RUN         ?= signoff run signoff/awasub.toml
TRACK_DATA  := $(foreach corner,tt ss_cold ff_hot,$(SIGNOFF_OUT)/spec/track/$(corner)/track_response.txt)

.PHONY: datasheet-table plots
datasheet-table:
	tclsh scripts/datasheet_table.tcl $(SIGNOFF_OUT)/spec/values.csv "$(RUN)" \
		signoff/awasub.limits.toml signoff/awasub.toml > build/datasheet_rows.rst
	mv build/datasheet_rows.rst doc/datasheet_rows.rst

plots:
	tclsh scripts/plots.tcl track doc/track_response.png "$(RUN)" $(TRACK_DATA)
	tclsh scripts/plots.tcl held doc/held_output.png "$(RUN), tt" $(SIGNOFF_OUT)/spec/whole/tt/held.txt
	tclsh scripts/plots.tcl histogram doc/offset_histogram.png "make offset-spread, ff_hot, 30 samples" \
		build/offset_spread/spec/values.csv offset_spread_worst 3
	tclsh scripts/plots.tcl gain doc/gain_frequency.png "make model-records, typical figures" build/records/gain_frequency.txt
