BLOCKS := latch_10mv
BENCHES := offset delay energy
NAME ?= latch_10mv

THURL := tclsh bin/thurl
XSCHEM := xschem -n -s -q -x --rcfile build/xschem/xschemrc
VIEWS := $(foreach name,$(BLOCKS),$(name) $(BENCHES:%=tb_$(name)_%))

export OMP_NUM_THREADS := 1

.PHONY: all views svg test check signoff $(BLOCKS:%=signoff-%) $(BLOCKS:%=views-%) $(BLOCKS:%=svg-%) update-views regeneration clean

all: signoff

# VIEWS
views: views-$(NAME)

$(BLOCKS:%=views-%): views-%:
	$(THURL) schematic $* build/xschem
	mkdir -p build/netlist build/benches
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/netlist -N $*.spice build/xschem/$*.sch
	for bench in $(BENCHES); do \
		$(XSCHEM) -o build/benches -N $*_$$bench.spice build/xschem/tb_$*_$$bench.sch || exit 1; \
	done
	$(THURL) layout $* build/layout build/gds

update-views:
	for name in $(BLOCKS); do $(THURL) schematic $$name xschem || exit 1; done
	$(call render,xschem,doc/schematics,$(VIEWS))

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

$(BLOCKS:%=svg-%): svg-%: views-%
	$(call render,build/xschem,build/svg,$* $(BENCHES:%=tb_$*_%))

# SIGN-OFF
signoff: $(BLOCKS:%=signoff-%)

$(BLOCKS:%=signoff-%): signoff-%: svg-%
	signoff run signoff/$*.toml

# TESTS
check: $(BLOCKS:%=svg-%)
	tclsh tests/all.tcl

test: check signoff
	@tclsh tests/summary.tcl

# CHARACTERISATION, outside CI
regeneration: views-latch_10mv
	tclsh tests/regeneration.tcl tt ss

clean:
	rm -rf build
