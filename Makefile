BLOCKS := latch_10mv
BENCHES := offset delay energy
NAME ?= latch_10mv

THURL := tclsh bin/thurl
XSCHEM := xschem -n -s -q -x --rcfile build/xschem/xschemrc

export OMP_NUM_THREADS := 1

.PHONY: all views test check signoff $(BLOCKS:%=signoff-%) $(BLOCKS:%=views-%) update-views regeneration clean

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

# SIGN-OFF
signoff: $(BLOCKS:%=signoff-%)

$(BLOCKS:%=signoff-%): signoff-%: views-%
	signoff run signoff/$*.toml

# TESTS
check: $(BLOCKS:%=views-%)
	tclsh tests/all.tcl

test: check signoff
	@tclsh tests/summary.tcl

# CHARACTERISATION, outside CI
regeneration: views-latch_10mv
	tclsh tests/regeneration.tcl tt ss

clean:
	rm -rf build
