# cupram: the build. Every generated file lands under build/; nothing here edits a source.
#   make            netlists of every block, the synthesised sequencer, the drawn layout
#   make size       the bitcell's sizing flow (sizing/result.toml)
#   make macro      the whole macro at typical (macro_function bench, tt corner)
#   make test       pytest, then signoff on each configuration
#   make sim BENCH=access CORNER=tt   one bench at one corner while designing
#   make crossings  each block's shortest bench at the crossings of the ranges (outside CI)
#   make crossings-macro  the whole-macro benches (access, function) at some of them (outside CI)
#   make layout     the bitcell and the column drawn by Magic (build/layout/*.gds)
#   make kit-rules  LU.b and the wide-metal spacing measured on the column's GDS
#   make dr12       two columns abutted and extracted: DIN0 and DIN1 stay apart
#   make logic      the sequencer's logic bench and reset test (Icarus, with the model)
#   make flow       the sequencer through the kit's stock OpenROAD flow (build/flow)
#   make plots OUT=build/signoff/cupram RUN="..."   the datasheet's plots from one sign-off run
#   make datasheet OUT=build/signoff/cupram RUN="..."   its row tables in doc/datasheet.md and README.md

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDLIB   := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON   ?= python3
BENCH    ?= macro_function
CORNER   ?= tt
JOBS     ?= $(shell nproc)

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists seq size macro sim test pytest signoff crossings crossings-macro clean
all: netlists seq layout

netlists: $(NETLISTS)

# xschem writes each leaf as a .subckt (top_is_subckt); the port order is the order of its pins in the file.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(@D)/$*.log)"; exit 1; }

seq: build/seq.spice

build/seq.spice: rtl/cupram_seq.sv scripts/synth_seq.tcl scripts/seq_spice.py
	@mkdir -p build
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl >build/seq_yosys.log 2>&1 || { tail -20 build/seq_yosys.log; exit 1; }
	$(PYTHON) scripts/seq_spice.py build/seq_yosys.v $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

size: netlists
	$(PYTHON) -m sizing.size_bitcell

macro: all
	signoff sim signoff/cupram.toml macro_function --corner tt

sim: all
	signoff sim signoff/cupram.toml $(BENCH) --corner $(CORNER)

# the crossings of the specification's ranges that no sign-off corner holds (sweeps/crossings.toml):
# the bitcell's margins and the column's bench nominal, the sense amplifier's offset nominal and
# over 30 samples
CROSSINGS := ss_cold_bcs,ff_hot_lowv,ff_hot_lowv_wcs,ff_cold_highv,tt_wcs,tt_bcs,ff_hot_wcs,sf_cold_bcs,fs_hot_bcs
crossings: all
	signoff sim sweeps/crossings.toml read_margin write_margin hold_margin column_rw sa_offset --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# the whole-macro benches at the crossings (the same sweep file): access first, at the new supply
# and temperature combinations and at ss_cold_bcs, then the function bench at the two new fast ones
# (Crossings of the ranges, "The whole-macro benches", says why these); both commands run, and the
# target fails if either does
CROSSINGS_ACCESS   := ff_cold_highv,ss_cold_bcs,ff_hot_wcs,ff_hot_lowv,tt_wcs,sf_cold_bcs,fs_hot_bcs
CROSSINGS_FUNCTION := ff_hot_lowv,ff_cold_highv
crossings-macro: all
	signoff sim sweeps/crossings.toml access --corner $(CROSSINGS_ACCESS) -j $(JOBS) --out build/crossings_access; a=$$?; \
	signoff sim sweeps/crossings.toml macro_function --corner $(CROSSINGS_FUNCTION) -j $(JOBS) --out build/crossings_function; f=$$?; \
	exit $$(( a || f ))

pytest:
	$(PYTHON) -m pytest -q tests

# The two configurations run side by side: the drawn column's (a few core-minutes) beside the
# macro's, whose five function runs set CI's length; the column's log is printed after.
signoff: all
	@signoff run -j 2 signoff/column.toml >build/signoff_column.log 2>&1 & c=$$!; \
	signoff run -j $(JOBS) signoff/cupram.toml; m=$$?; \
	wait $$c; k=$$?; echo "== signoff/column.toml"; cat build/signoff_column.log; \
	exit $$(( m || k ))

test: pytest signoff

# ---- layout: Magic Tcl scripts write the GDS of the bitcell and the column into build/layout
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/column.gds build/layout/bitcell.gds

.PHONY: layout kit-rules dr12
layout: $(LAYOUT_GDS)

# design review DR-12: two columns abutted in Magic and extracted keep DIN0 and DIN1 apart
dr12: $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dr12_pair.tcl >build/layout/dr12.log 2>&1 </dev/null
	$(PYTHON) scripts/dr12_check.py build/layout/dr12/pair.spice

# the project's own measure of LU.b and the wide-metal spacing on the column's GDS
kit-rules: $(LAYOUT_GDS)
	$(PYTHON) scripts/kit_rules.py build/layout/column.gds

$(LAYOUT_GDS) &: layout/column.tcl layout/bitcell.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl >build/layout/magic.log 2>&1 </dev/null
	@grep '^magic drc' build/layout/magic.log
	@test -s build/layout/column.gds && test -s build/layout/bitcell.gds

clean:
	rm -rf build

# ---- the sequencer's logic bench and reset test in Icarus, with the model as the array
.PHONY: logic
logic:
	signoff sim signoff/cupram.toml seq_bench seq_reset --out build/logic

# ---- the sequencer through the kit's stock OpenROAD flow, run in build/flow and judged as the
# seq_flow bench judges it (router violations, OpenSTA at the kit's slow and fast Liberty)
.PHONY: flow
flow:
	flow/run.sh build/flow && $(PYTHON) scripts/seq_flow_check.py --sta build/flow

# ---- the datasheet's plots and row tables from one `signoff run signoff/cupram.toml` out folder
OUT ?= build/signoff/cupram
RUN ?= the sign-off run in $(OUT)
.PHONY: plots datasheet
plots:
	$(PYTHON) scripts/plots.py $(OUT) "$(RUN)"
	$(PYTHON) benches/plot_access.py $$(ls -d $(OUT)/spec/access/ss_cold_temp_125* | head -1) "ss_cold, 1.08 V, 125 C, extracted column, the slowest read: $(RUN)"
	$(PYTHON) scripts/plot_layout.py build/layout/column.gds doc/column.png
datasheet:
	$(PYTHON) scripts/datasheet.py $(OUT)/spec/values.csv "$(RUN)"
