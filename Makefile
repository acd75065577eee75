BLOCKS := latch_10mv latch_30mv spread_comparator
NAME ?= latch_10mv

# Blocks with a layout; the spread comparator is signed off on its schematic until its layout is drawn
LAID := latch_10mv latch_30mv
DRAWN := $(BLOCKS)

# Benches of each block, as thurl schematic writes them
LATCH_BENCHES := offset delay energy resolution
SPREAD_BENCHES := offset delay energy kickback mode
latch_10mv_BENCHES := $(LATCH_BENCHES)
latch_30mv_BENCHES := $(LATCH_BENCHES)
spread_comparator_BENCHES := $(SPREAD_BENCHES)

THURL := tclsh bin/thurl
# Every block has its own schematic and layout folders, so that make -j shares no file between blocks
XSCHEM = xschem -n -s -q -x --rcfile build/xschem/$*/xschemrc
VIEWS := $(foreach name,$(DRAWN),$(name) $($(name)_BENCHES:%=tb_$(name)_%))

export OMP_NUM_THREADS := 1

.PHONY: all views svg test check signoff fit sizes prediction mc1000 fault-margin fit-size-time update-sizes fixtures \
	$(BLOCKS:%=signoff-%) $(DRAWN:%=views-%) $(DRAWN:%=svg-%) $(BLOCKS:%=mc1000-%) update-views resolution crossings clean

all: signoff

# FIT AND SIZING, into build/ for the sign-off to compare with the committed files
fit:
	$(THURL) fit build/data

sizes: fit
	for name in $(BLOCKS); do $(THURL) size $$name build/data/mismatch.tcl build/designs || exit 1; done

update-sizes:
	$(THURL) fit data
	for name in $(BLOCKS); do $(THURL) size $$name data/mismatch.tcl designs || exit 1; done

# The time of a fit and both sizings, with the commit it was run at
fit-size-time:
	mkdir -p build/timing
	/usr/bin/time -f "wall %e s, user %U s, system %S s" -o build/timing/time.txt sh -c \
		'$(THURL) fit build/timing && for name in $(BLOCKS); do $(THURL) size $$name build/timing/mismatch.tcl build/timing || exit 1; done'
	{ echo "# make fit-size-time at commit $$(git rev-parse --short=12 HEAD)"; \
		echo "$$(cat build/timing/time.txt) on $$(env -u OMP_NUM_THREADS nproc) cores"; } > doc/fit_size_time.txt

# VIEWS
views: views-$(NAME)

$(DRAWN:%=views-%): views-%:
	$(THURL) schematic $* build/xschem/$*
	mkdir -p build/netlist build/benches
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/netlist -N $*.spice build/xschem/$*/$*.sch
	for bench in $($*_BENCHES); do \
		$(XSCHEM) -o build/benches -N $*_$$bench.spice build/xschem/$*/tb_$*_$$bench.sch || exit 1; \
	done
	$(if $(filter $*,$(LAID)),$(THURL) layout $* build/layout/$* build/gds)

update-views:
	for name in $(DRAWN); do $(THURL) schematic $$name xschem || exit 1; done
	$(call render,xschem,doc/schematics,$(VIEWS))

# FIXTURES of the schematic comparison, from the committed views of latch_10mv. The path comments that
# xschem writes name the checkout, so they are left out.
fixtures:
	mkdir -p tests/fixtures/netlists
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' -o tests/fixtures/netlists \
		-N latch_10mv.spice xschem/latch_10mv.sch
	for view in $(latch_10mv_BENCHES:%=tb_latch_10mv_%); do \
		xschem -n -s -q -x --rcfile xschem/xschemrc -o tests/fixtures/netlists -N $$view.spice xschem/$$view.sch || exit 1; \
	done
	sed -i '/^\*\* s[cy][hm]_path: /d' tests/fixtures/netlists/*.spice

# RENDERINGS
# render FROM, INTO, VIEWS: an SVG of each schematic, headed by the command that made it
define render
	mkdir -p $(2)
	for view in $(3); do \
		xschem -q -x --rcfile $(1)/xschemrc --tcl "set dark_colorscheme 0; set render_output $(2)/$$view.part" \
			--script bin/render.tcl $(1)/$$view.sch || exit 1; \
		{ echo "<!-- Written by xschem in batch from xschem/$$view.sch: make svg, bin/render.tcl -->"; \
			cat $(2)/$$view.part; } > $(2)/$$view.svg || exit 1; \
		rm $(2)/$$view.part; \
	done
endef

svg:
	$(call render,xschem,doc/schematics,$(VIEWS))

$(DRAWN:%=svg-%): svg-%: views-%
	$(call render,build/xschem/$*,build/svg,$* $($*_BENCHES:%=tb_$*_%))

# SIGN-OFF
signoff: $(BLOCKS:%=signoff-%)

$(BLOCKS:%=signoff-%): signoff-%: svg-% sizes
	signoff run signoff/$*.toml

# Each sign-off run holds build/prediction.md equal to doc/prediction.md
$(BLOCKS:%=signoff-%): prediction

# PREDICTION TABLE
prediction:
	$(THURL) report build/prediction.md
	cat build/prediction.md

# PROOF
.PHONY: proof
proof: signoff
	$(THURL) proof

# 1000 offset samples of each block at tt, on its extracted layout where it has one, outside CI
mc1000: $(BLOCKS:%=mc1000-%)
	$(THURL) report

# signoff sim exits 1 when a row misses at these samples; thurl collect reads every run itself and fails on
# one that gave no figure and names no mode that never trips
$(BLOCKS:%=mc1000-%): mc1000-%: views-%
	signoff sim signoff/$*.toml offset --samples 1000 --corner tt || test $$? -eq 1
	$(THURL) collect $* 1000

# FAULT MARGIN
# The fourfold variant of the spread comparator, 200 samples at tt in a copy of the committed tree with the
# fault's patch applied, into doc/fault_margin and doc/prediction.md, outside CI
FOURFOLD := signoff/faults/m56_fourfold.patch
fault-margin:
	rm -rf build/fault-margin
	mkdir -p build/fault-margin
	git archive HEAD | tar -x -C build/fault-margin
	patch -s -d build/fault-margin -p1 < $(FOURFOLD)
	$(MAKE) -C build/fault-margin views-spread_comparator
	cd build/fault-margin && { signoff sim signoff/spread_comparator.toml offset --samples 200 --corner tt || test $$? -eq 1; }
	$(THURL) collect spread_comparator 200 build/fault-margin/build/signoff/spread_comparator.sim.offset/spec/offset \
		$(FOURFOLD) doc/fault_margin/spread_comparator.csv
	$(THURL) report

# CROSSINGS of every block's corners and wiring into doc/crossings.md, outside CI
crossings: $(LAID:%=views-%)
	$(THURL) crossings $(LAID)

# TESTS
check: $(BLOCKS:%=svg-%)
	tclsh tests/all.tcl

test: check signoff prediction proof
	@tclsh tests/summary.tcl

# CHARACTERISATION, outside CI
resolution: $(LAID:%=views-%)
	tclsh tests/resolution.tcl tt ss ff slow_cold

clean:
	rm -rf build
