# sram16x16 build and run

BLOCKS := sram_bitcell sram_precharge sram_write_driver sram_sense_amp sram_out_latch \
          sram_decoder sram_se_timing sram_ctrl sram_header
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(BLOCKS:%=build/%.spice)
# blocks of kit cells, typed out from a device list; the analog leaves are drawn
TYPED_BLOCKS := sram_decoder sram_se_timing sram_ctrl
CONFIG := signoff/sram16x16.toml
CORNERS := tt ss_cold ff_hot sf_cold fs_hot ss_hot

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COLUMN_BLOCKS := sram_bitcell sram_precharge sram_write_driver sram_sense_amp sram_out_latch

.PHONY: all netlists layout logic macro test test-scripts sa-dc check-typeout loads pd-window crossings clean
.PRECIOUS: xschem/%.sch

all: macro

netlists: $(NETLISTS)

# type out each schematic from its device list
xschem/%.sch: xschem/blocks/%.cir xschem/typeout.py
	python3 xschem/typeout.py $< $@

# netlist each schematic with the kit's xschemrc
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build -N $*.spice $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# column layout, drawn by its Magic script
layout: build/layout/sram_column.gds build/layout/sram_sense_amp.gds build/sram_column.spice

build/layout/sram_column.gds: layout/sram_column.tcl layout/sram_paint.tcl $(COLUMN_BLOCKS:%=layout/%.tcl)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sram_column.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS, see build/layout/magic.log"; exit 1; }

# the sense amplifier's own GDS comes from the same Magic run
build/layout/sram_sense_amp.gds: build/layout/sram_column.gds
	@test -s $@ || { echo "magic wrote no sense amplifier GDS, see build/layout/magic.log"; exit 1; }

# column schematic with its leaves, for LVS
build/sram_column.spice: spice/sram_column.spice $(COLUMN_BLOCKS:%=build/%.spice)
	cat $^ > $@

# self-test controller, compiled for the macro's co-simulation bench
logic: build/bist_macro/bist_macro.vvp

build/bist_macro/bist_macro.vvp: rtl/sram_bist.sv benches/bist_macro_top.sv
	@mkdir -p build/bist_macro
	iverilog -g2012 -o $@ $^

# tests of the model bench's measurement code, the datasheet's row table and the column load script
test-scripts:
	python3 -m unittest discover -s tests/model
	python3 -m unittest discover -s tests/doc
	python3 -m unittest discover -s tests/spice

# whole macro at the typical corner
macro: $(NETLISTS)
	signoff sim $(CONFIG) macro_tt --corner tt

# every check of the column and of the macro
# The column's and the amplifier's sign-offs run first and a failure does not stop
# the macro's, so that one CI run reports all three.
test: $(NETLISTS) layout logic
	status=0; signoff run signoff/sram_column.toml || status=1; \
	signoff run signoff/sram_sense_amp.toml || status=1; \
	signoff run $(CONFIG) || status=1; exit $$status

# sense amplifier operating point at every corner
sa-dc: build/sram_sense_amp.spice
	@mkdir -p build/sa_dc
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sa_dc/
	@for corner in $(CORNERS); do \
	  scripts/corner_header.sh $$corner > build/sa_dc/$$corner.sp || exit 1; \
	  cat build/sram_sense_amp.spice benches/sa_dc.sp >> build/sa_dc/$$corner.sp; \
	  echo "sa-dc: $$corner"; \
	  (cd build/sa_dc && PDK=ihp-sg13g2 ngspice -b $$corner.sp > $$corner.log 2>&1) || \
	    { echo "sa-dc: ngspice failed at $$corner, see build/sa_dc/$$corner.log"; exit 1; }; \
	  for figure in vds_margin gain vmirror; do \
	    grep -Eq "^$$figure = -?[0-9.]+" build/sa_dc/$$corner.log || \
	      { echo "sa-dc: no $$figure at $$corner, see build/sa_dc/$$corner.log"; exit 1; }; \
	  done; \
	  grep -E '^(vds_margin|vds_margin_vdss|gain|vmirror|vcs|itail|idd_off|cin) = ' build/sa_dc/$$corner.log; \
	done

clean:
	rm -rf build

# typed-out files must equal what their scripts write now, the column loads its extraction
check-typeout: layout
	@scratch=$$(mktemp -d); \
	for block in $(TYPED_BLOCKS); do \
	  python3 xschem/typeout.py xschem/blocks/$$block.cir $$scratch/$$block.sch > /dev/null || exit 1; \
	  cmp -s $$scratch/$$block.sch xschem/$$block.sch || { echo "xschem/$$block.sch is stale"; exit 1; }; \
	done; \
	python3 spice/typeout.py $$scratch > /dev/null && python3 benches/typeout.py $$scratch > /dev/null || exit 1; \
	for file in sram16x16.spice sram_slice.spice; do \
	  cmp -s $$scratch/$$file spice/$$file || { echo "spice/$$file is stale"; exit 1; }; \
	done; \
	for file in macro_tt.sp leakage.sp macro_dut.inc array_preset.inc cell_bits.inc q_asleep.inc; do \
	  cmp -s $$scratch/$$file benches/$$file || { echo "benches/$$file is stale"; exit 1; }; \
	done; \
	signoff extract signoff/sram_column.toml > $$scratch/extract.log || { cat $$scratch/extract.log; exit 1; }; \
	python3 spice/column_loads.py build/extracted/sram_column.spice $$scratch/column_loads.csv > /dev/null || exit 1; \
	cmp -s $$scratch/column_loads.csv spice/column_loads.csv || { echo "spice/column_loads.csv is stale"; exit 1; }; \
	rm -rf $$scratch; echo "check-typeout: every typed-out file is current"

# column wire loads from the drawn column's extraction, for the stand-ins of absent columns
loads: layout
	signoff extract signoff/sram_column.toml
	python3 spice/column_loads.py build/extracted/sram_column.spice spice/column_loads.csv
	python3 spice/typeout.py

# power-down window around a write and a read edge at ss_cold and ff_hot, outside signoff
pd-window: $(NETLISTS) layout
	signoff extract signoff/sram_column.toml
	scripts/pd_window.sh

# shortest benches at the crossings of the specification's ranges, outside signoff
CROSSINGS := ss_cold_high sf_hot ff_hot_low ff_cold ff_passives_wcs ss_passives_bcs
crossings: $(NETLISTS) layout
	signoff extract signoff/sram_column.toml
	@printf '%s\n' $(CROSSINGS) | xargs -P 6 -I{} sh -c \
	  'scripts/run_deck.sh benches/snm.sp {} && scripts/run_deck.sh benches/slice.sp {}'
