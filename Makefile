PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := zcstage strongarm bootsw refladder biasgen phasegen testgate
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/unazca.toml
CONFIGS := signoff/unazca.toml signoff/zcstage.toml

.PHONY: convert setup netlists rtl layout check test signoff crossings clean

convert: setup netlists rtl layout
	signoff sim $(CONFIG) convert --corner tt

setup: build/.setup

build/.setup: pyproject.toml
	@mkdir -p build
	python3 -m pip install --quiet -e '.[test]'
	@touch $@

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt' $@

layout: build/layout/zcstage.gds

build/layout/zcstage.gds: layout/zcstage.tcl build/xschem/zcstage.spice
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	@test -s $@

rtl: build/rtl/unazca_ctrl.vvp

build/rtl/unazca_ctrl.vvp: rtl/unazca_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: setup rtl
	python3 -m pytest -q tests

signoff: setup netlists rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

crossings: setup netlists rtl
	python3 scripts/crossings.py

clean:
	rm -rf build
