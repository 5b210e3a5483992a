export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF := signoff run signoff/tsfe.toml
CELLS := qsense rptat rctat rref mp mp_ptat mp_ctat mn_ptat mn_ctat ain a1_pair a2_pair \
	ain_ring a1_pair_ring a2_pair_ring qsense_ring rptat_ring mp_ring
LISMAT := $(wildcard lismat/*.tcl lismat/klayout/*.py)
N ?= 500

.PHONY: all cells sizing readout-fit plot drc lvs pex check test signoff mc clean $(CELLS:%=%.gds)

all: cells plot

cells: $(CELLS:%=build/gds/%.gds)

$(CELLS:%=%.gds): %.gds: build/gds/%.gds

# one magic session draws every cell
$(CELLS:%=build/gds/%.gds) &: $(LISMAT) blocks/tsfe/cells.tcl blocks/tsfe/monitor_1u.tcl
	mkdir -p build/gds
	$(MAGIC) blocks/tsfe/cells.tcl </dev/null > build/cells.log 2>&1 || { tail -n 30 build/cells.log; exit 1; }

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

doc/temp_error.svg: $(VALUES) readout/plot.tcl readout/temp_error.gp
	tclsh readout/plot.tcl $(VALUES) build/doc/temp_error.dat
	gnuplot -e "data='build/doc/temp_error.dat'; output='$@'; run='$(RUN)'" readout/temp_error.gp

drc lvs pex: cells
	$(SIGNOFF) --only $@

check:
	tclsh tests/all.tcl

signoff: cells
	$(SIGNOFF)

test: cells
	tclsh tests/all.tcl
	@echo "open items (signoff/pending):"; cat signoff/pending
	$(SIGNOFF)
	$(MAKE) plot

mc:
	@echo "make mc: the 500-sample study is not written yet (signoff/pending: lismat:study:mc500)"; exit 1

clean:
	rm -rf build
