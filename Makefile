SHELL := bash
.SHELLFLAGS := -o pipefail -c

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := divider phase_gen lo_driver switch_core if_buffer bias divider4 phase_gen8 lo_driver8 switch_core8 hr_buffer decap
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))
PYTHON ?= python3

.PHONY: all netlists layout extracted test signoff crossings characterise datasheet clean

all: netlists layout extracted

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; they are restored so that
# ngspice can include a netlist directly
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@

# the drawn cells: the switch core, with each path's centroid and edge count, and the LO chain's three cells, each
# in its own folder; magic goes on after a Tcl error or a contact that does not fit, so its log is read too
LO_LAYOUTS := divider phase_gen lo_driver
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

layout:
	@mkdir -p build
	rm -f build/switch_core.gds build/switch_core.lef
	$(MAGIC) layout/switch_core.tcl </dev/null 2>&1 | tee build/switch_core.layout.log | grep '^path '
	! grep -q 'Error\|problems occurred' build/switch_core.layout.log
	test -s build/switch_core.gds && test -s build/switch_core.lef
	for cell in $(LO_LAYOUTS); do \
	    rm -rf build/$$cell && \
	    $(MAGIC) layout/$$cell.tcl </dev/null > build/$$cell.layout.log 2>&1 && \
	    ! grep -q 'Error\|problems occurred' build/$$cell.layout.log && \
	    test -s build/$$cell/$$cell.gds && test -s build/$$cell/$$cell.lef || \
	    { echo "layout of $$cell failed, see build/$$cell.layout.log" >&2; exit 1; }; \
	done

# Magic's flat extraction of the core, matched against the schematic, with each transistor's fingers joined
extracted: netlists layout
	signoff extract -D joined= signoff/switch_core.toml switch_core
	$(PYTHON) layout/merge_fingers.py build/extracted/switch_core.spice build/switch_core.extracted.spice

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout extracted
	signoff run signoff/mixer.toml
	signoff run signoff/mixer8.toml
	for name in switch_core $(LO_LAYOUTS); do signoff run signoff/$$name.toml || exit 1; done

# crossings of the specification's ranges and the fast_hot mismatch run, outside CI
crossings: netlists
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml core_response --samples 0 | tee build/crossings/core_response.log
	signoff sim benches/crossings.toml tone --samples 0 | tee build/crossings/tone.log
	signoff sim benches/crossings.toml tone --corner fast_hot --samples 20 | tee build/crossings/tone_fast_hot_mismatch.log

# sweeps too long for CI, recorded in doc/records with their commands and commit
characterise: netlists layout extracted
	$(PYTHON) -m quadmix.characterise

# the datasheet and its curves from the last signoff run and the recorded characterisation;
# RUN names the signoff run, as in RUN='CI run of commit 4f8f263'
datasheet:
	@test -n "$(RUN)" || { echo "name the signoff run: make datasheet RUN='...'" >&2; exit 1; }
	$(PYTHON) doc/plots/datasheet.py --run "$(RUN)"

clean:
	rm -rf build
