# hazel-pulse: netlists, benches and sign-off

SHELL     := /bin/bash
CONFIG    := signoff/hazel_pulse.toml
NETLISTS  := build/netlists
CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
CORNERS   := tt ss_hot ff_cold
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON    ?= $(or $(PYTHON_EXE),python3)

CH     ?= 2
CORNER ?= tt

# Every ngspice run of the macro holds about 1.5 GB and a command bench runs
# two at a time (the trim bench up to four, with as many servers loaded), so
# signoff runs at most five benches at once.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 5 ? n : 5 )))

.PHONY: all netlists typ corners trim test signoff layout layout-png model datasheet clean check-ch check-corner

all: netlists

# NETLISTS
# top_is_subckt keeps the kit symbols' junction areas; lvs_netlist drops them.
netlists: $(patsubst %,$(NETLISTS)/%.spice,$(CELLS))

$(NETLISTS)/%.spice: xschem/%.sch
	@mkdir -p $(NETLISTS) $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETLISTS) $< > $(NETLISTS)/$*.log 2>&1 \
	    || { cat $(NETLISTS)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt for $*"; exit 1; }
	@echo "netlist $@"

# BENCHES
check-ch:
	@case "$(CH)" in 1|2) ;; *) echo "CH=$(CH) is not a channel: use CH=1 (3.5 GHz) or CH=2 (4.0 GHz)"; exit 2;; esac

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER=$(CORNER) is not a corner: use one of $(CORNERS)"; exit 2;; esac

typ: check-ch netlists layout
	signoff extract signoff/delay_line.toml dl_row
	tclsh benches/typ.tcl $(CH)

corners: netlists
	@for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) pulse --corner $$corner || exit 1; \
	done

trim: check-corner netlists
	signoff sim $(CONFIG) trim --corner $(CORNER)

# TESTS AND SIGN-OFF
test: netlists layout
	tclsh tests/meas/run.tcl
	tclsh benches/logic.tcl
	signoff run -j $(JOBS) $(CONFIG)
	signoff run -j $(JOBS) signoff/delay_line.toml

signoff: netlists layout
	signoff run -j $(JOBS) $(CONFIG)
	signoff run -j $(JOBS) signoff/delay_line.toml

# LAYOUT
# The drawn row (dl_row, with its cells), by Magic in batch; the GDS stays in build/.
layout:
	mkdir -p build/layout
	BUILD=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/delay_line.tcl

layout-png: layout
	$(PYTHON) layout/png.py build/layout/dl_row.gds doc/layout_dl_row.png

model datasheet:
	@echo "make $@: the behavioural model and the datasheet are not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build spec
