SHELL := bash
.SHELLFLAGS := -o pipefail -c

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := divider phase_gen lo_driver switch_core if_buffer bias
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))
PYTHON ?= python3

.PHONY: all netlists test signoff crossings clean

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

# crossings of the specification's ranges and the fast_hot mismatch run, outside CI
crossings: netlists
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml core_response --samples 0 | tee build/crossings/core_response.log
	signoff sim benches/crossings.toml tone --samples 0 | tee build/crossings/tone.log
	signoff sim benches/crossings.toml tone --corner fast_hot --samples 20 | tee build/crossings/tone_fast_hot_mismatch.log

clean:
	rm -rf build
