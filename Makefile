export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF := signoff run signoff/tsfe.toml
CELLS := qsense rptat rctat rref rsnk mp mp_ptat mp_ctat mn_ptat mn_ctat ain a1_pair a2_pair \
	ain_ring a1_pair_ring a2_pair_ring qsense_ring rptat_ring mp_ring a1amp a2amp
CELL_COMMON := lismat/lismat.tcl lismat/options.tcl lismat/place.tcl lismat/netlist.tcl lismat/draw.tcl \
	lismat/block.tcl lismat/klayout/gds_fix.py blocks/tsfe/cells.tcl blocks/tsfe/floorplan.tcl \
	blocks/tsfe/amp_layout.tcl blocks/tsfe/amps.tcl blocks/tsfe/monitor_1u.tcl
N ?= 500

.PHONY: all cells tsfe.gds sizing readout-fit plot picture drc lvs pex check test signoff mc study-crossings clean $(CELLS:%=%.gds)

all: build/gds/tsfe.gds cells plot picture

.DELETE_ON_ERROR:

# One magic session draws every cell that is out of date.
cells:
	@mkdir -p build/gds
	@stale="$$(for cell in $(CELLS); do $(MAKE) -s -q --no-print-directory build/gds/$$cell.gds || echo $$cell; done)"; \
	if [ -n "$$stale" ]; then \
		echo "drawing" $$stale; \
		LISMAT_CELLS="$$stale" $(MAGIC) blocks/tsfe/cells.tcl </dev/null > build/cells.log 2>&1 || { tail -n 30 build/cells.log; exit 1; }; \
	fi

$(CELLS:%=%.gds): %.gds: build/gds/%.gds

# each cell alone, in a session of its own
$(CELLS:%=build/gds/%.gds): build/gds/%.gds: $(CELL_COMMON)
	@mkdir -p build/gds
	LISMAT_CELLS=$* $(MAGIC) blocks/tsfe/cells.tcl </dev/null > build/gds/$*.log 2>&1 || { tail -n 30 build/gds/$*.log; exit 1; }

build/gds/qsense.gds: lismat/hbt_array.tcl lismat/klayout/pcell_unit.py
build/gds/rptat.gds build/gds/rctat.gds build/gds/rref.gds build/gds/rsnk.gds: lismat/res_array.tcl
build/gds/mp.gds build/gds/mp_ptat.gds build/gds/mp_ctat.gds build/gds/mn_ptat.gds build/gds/mn_ctat.gds: lismat/mirror.tcl
build/gds/ain.gds build/gds/a1_pair.gds build/gds/a2_pair.gds: lismat/diffpair.tcl

# a ring cell redraws its inner cell in its own session
$(foreach ring,$(filter %_ring,$(CELLS)),$(eval build/gds/$(ring).gds: build/gds/$(ring:_ring=).gds lismat/guard_ring.tcl lismat/klayout/inner_gds.py))

# an amplifier redraws its pair and the pair's ring
AMP_SOURCES := blocks/tsfe/amp_layout.tcl blocks/tsfe/amps.tcl lismat/mirror.tcl lismat/res_array.tcl \
	lismat/diffpair.tcl lismat/guard_ring.tcl lismat/klayout/inner_gds.py lismat/klayout/gds_boxes.py
build/gds/a1amp.gds: build/gds/a1_pair_ring.gds $(AMP_SOURCES)
build/gds/a2amp.gds: build/gds/a2_pair_ring.gds $(AMP_SOURCES)

# The block call draws every cell of tsfe again in its own session, then
# tsfe_core and the top cell. Targets that need both make the block first,
# so that make cells then finds the block's cells up to date.
BLOCK_SOURCES := $(CELL_COMMON) $(AMP_SOURCES) blocks/tsfe/block.tcl lismat/hbt_array.tcl lismat/klayout/pcell_unit.py
tsfe.gds: build/gds/tsfe.gds

build/gds/tsfe.gds: $(BLOCK_SOURCES)
	@mkdir -p build/gds
	$(MAGIC) blocks/tsfe/block.tcl </dev/null > build/gds/tsfe.log 2>&1 || { tail -n 30 build/gds/tsfe.log; exit 1; }
	@grep outline build/gds/tsfe.log

# monitor_1u and the amplifier netlists are committed; this remakes them
sizing:
	tclsh sizing/size.tcl monitor_1u
	tclsh blocks/tsfe/amps.tcl

# the readout's gain and curvature, fitted once at tt and committed
TEMPSENSE_TT := build/signoff/tsfe.sim.tempsense/spec/tempsense/tt/table.txt
readout-fit:
	-signoff sim signoff/tsfe.toml tempsense --corner tt --schematic --samples 0
	tclsh readout/fit.tcl $(TEMPSENSE_TT)

# calibrated error against temperature from the last whole sign-off run
VALUES ?= build/signoff/tsfe/spec/values.csv
RUN ?= signoff run at commit $(shell git rev-parse --short HEAD 2>/dev/null)
plot: doc/temp_error.svg

$(VALUES):
	$(MAKE) signoff

# make test draws into build/doc, so that a local run leaves the committed plot alone
doc/temp_error.svg build/doc/temp_error.svg: $(VALUES) readout/plot.tcl readout/temp_error.gp
	@mkdir -p build/doc
	tclsh readout/plot.tcl $(VALUES) build/doc/temp_error.dat
	gnuplot -e "data='build/doc/temp_error.dat'; output='$@'; run='$(RUN)'" readout/temp_error.gp

# the block's floorplan for the documents, captioned with the commit it was drawn from
picture: doc/tsfe_layout.png

doc/tsfe_layout.png: build/gds/tsfe.gds lismat/klayout/picture.py
	klayout -zz -rd gds=$< -rd cell=tsfe -rd out=$@ -rd commit=$(shell git rev-parse --short HEAD) -r lismat/klayout/picture.py

drc lvs pex: build/gds/tsfe.gds cells
	$(SIGNOFF) --only $@

check:
	tclsh tests/all.tcl

signoff: build/gds/tsfe.gds cells
	$(SIGNOFF)

test: build/gds/tsfe.gds cells
	tclsh tests/all.tcl
	@echo "open items (signoff/pending):"; cat signoff/pending
	$(SIGNOFF)
	$(MAKE) build/doc/temp_error.svg
	$(MAKE) study-offset CORNERS=tt CASES=zero

# dc, startup and loop benches at the crossing corners sf and fs; signoff sim
# exits 1 on any row it misses, and own_iptat_nominal is a tt figure
CROSSINGS := signoff sim studies/crossings.toml
study-crossings: cells
	@mkdir -p build/study
	-$(CROSSINGS) dc --schematic --samples 0 --corner sf,fs > build/study/crossings_dc.txt 2>&1
	-$(CROSSINGS) startup --schematic --samples 0 --corner sf,fs > build/study/crossings_startup.txt 2>&1
	-$(CROSSINGS) loop --schematic --samples 0 --corner sf,fs > build/study/crossings_loop.txt 2>&1
	@grep -h "^row" build/study/crossings_dc.txt build/study/crossings_startup.txt build/study/crossings_loop.txt

# The offset study (doc/offset.rst) on the extracted tsfe of the last
# sign-off run: its check at tt and 27 C, then 0, 5 and 10 mV at each
# amplifier input at each corner of CORNERS. CI runs the check and the case
# of 0 and 0 mV at tt.
CORNERS ?= tt slow fast
CASES ?= all
.PHONY: study-offset
study-offset:
	tclsh studies/offset_study.tcl --corners "$(CORNERS)" --cases "$(CASES)"

mc:
	@echo "make mc: the 500-sample study is not written yet (signoff/pending: lismat:study:mc500)"; exit 1

# every bench of the block again on re-ordered extracted netlists; the points
# that fail are listed in build/reorder/report.txt and do not fail the target
JOBS ?= 2
SAMPLES ?= yes
.PHONY: study-reorder
study-reorder:
	tclsh studies/reorder_study.tcl --jobs "$(JOBS)" --benches "$(BENCHES)" --variants "$(VARIANTS)" --samples "$(SAMPLES)"

clean:
	rm -rf build
