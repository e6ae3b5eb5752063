PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := zcstage strongarm bootsw refladder biasgen phasegen testgate
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/unazca.toml

CORES := $(shell nproc)

.PHONY: convert setup netlists rtl layout check test signoff crossings model exit flow clean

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

# the drawn stage's short configuration ends early, so it shares the cores with the converter's
signoff: setup netlists rtl layout
	( signoff run signoff/zcstage.toml -j 1 > build/zcstage.signoff.log 2>&1; echo $$? > build/zcstage.signoff.status ) & \
	signoff run $(CONFIG) -j $(CORES); converter=$$?; wait; \
	cat build/zcstage.signoff.log; stage=$$(cat build/zcstage.signoff.status); \
	test $$converter -eq 0 -a "$$stage" = 0

check: test signoff

crossings: setup netlists rtl layout
	python3 scripts/crossings.py

# the model bench at one corner, as CI runs it at every corner
MODEL_CORNER ?= tt

model: setup netlists rtl layout
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER)

# the converter at tt leaving test mode with vtest at 0 v and at vdd, outside CI
exit: setup netlists rtl layout
	( echo 'name = "exit"'; cat $(CONFIG); \
	  printf '\n[[bench]]\nname = "convert_exit"\ndeck = "benches/convert_exit.sp"\npost = "python3 -m unazca.convert_report --frames 4"\nminutes = 75\n' ) > build/exit.toml
	signoff sim build/exit.toml convert_exit --corner tt

flow: setup
	python3 -m unazca.flow_bench

clean:
	rm -rf build
