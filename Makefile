PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ormvel_scba ormvel_phase ormvel_input ormvel_gain ormvel_output ormvel_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all deps netlists ctrl test signoff ramp-plot doc-plot clean

all: netlists ctrl

# SCHEMATICS
# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit line.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/xschem $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -qi 'error\|not found' $@ || { echo "xschem left errors in $@"; rm -f $@; exit 1; }

# LOGIC
ctrl: build/ctrl/ormvel_ctrl.spice

build/ctrl/ormvel_ctrl.spice: rtl/ormvel_ctrl.sv rtl/ormvel_ctrl.tcl rtl/spice_netlist.py
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c rtl/ormvel_ctrl.tcl
	$(PYTHON) rtl/spice_netlist.py build/ctrl/ormvel_ctrl.json -o $@

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# CHECKS
test: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ormvel.toml

# MAIN JOB
# The whole buffer follows a rail-to-rail ramp at typical in both modes; the plot lands in build/.
ramp-plot: deps all
	signoff sim signoff/ormvel.toml ramp --corner tt --out build/signoff/ramp_tt
	$(PYTHON) benches/plot_ramp.py build/signoff/ramp_tt/spec/ramp build/ramp_tt.png

# The plot in doc/ is redrawn from the ramp runs of the last full sign-off run, and its title names
# the commit checked out; run it on the commit that the sign-off ran.
doc-plot:
	$(PYTHON) benches/plot_ramp.py build/signoff/ormvel/spec/ramp doc/ramp_tt.png \
		"Ramp at tt, schematic, from the sign-off run of commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf build
