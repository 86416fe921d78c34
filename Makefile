XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := divider phase_gen lo_driver switch_core if_buffer bias
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))
PYTHON ?= python3

.PHONY: all netlists test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; they are restored so that
# ngspice can include a netlist directly
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/mixer.toml
	signoff run signoff/switch_core.toml

clean:
	rm -rf build
