# ------------------------------------------------------------------------------
# Makefile    builds, loop run and tests of illwake
# ------------------------------------------------------------------------------

# A bench piped into tee must still fail the target
SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)
CELLS      := bmref rref scbank ota vco noc por
DRAWN      := rref scbank ota
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)
PICTURES   := $(DRAWN:%=doc/layout_%.png)
CONFIGS    := $(wildcard signoff/*.toml)

.PHONY: all netlists layout pictures seq loop test pytest signoff duty-skew crossings dip drift-kit drift-mismatch restart clean

all: loop

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, and runs started in
# the same second need the memory undo buffer.
cells/scbank.sch: tools/scbank_sch.py
	$(PYTHON) $< > $@

build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/$(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

pictures: $(PICTURES)

doc/layout_%.png: build/layout/%.gds tools/render_layout.py
	$(PYTHON_EXE) tools/render_layout.py $< $@ 400

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

seq: build/seq/illwake_seq.vvp

build/seq/illwake_seq.vvp: rtl/illwake_seq.sv rtl/illwake_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s illwake_seq_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Typical loop
# ------------------------------------------------------------------------------

loop: netlists layout seq
	@mkdir -p build
	signoff sim signoff/illwake.toml wake --corner tt --samples 0 | tee build/loop.log
	@grep -o 'f_khz=[^,]*\|i_active_na=[^,]*\|t_ready_ms=[^,]*' build/loop.log | tr '\n' ' '; echo

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: seq
	$(PYTHON) -m pytest -q tests

signoff: netlists layout seq
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml|*.cells.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# Recorded runs, not part of CI: the loop with the P1 duty skewed by 7 points,
# the block benches and the loop at the crossed corners (corner crossings), the
# supply dip with READY high, the loop drift on the kit's own resistors, the
# short restart, the loop released from far above its lock and the noc's
# start-up at each corner, and the loop drift over fixed-seed mismatch samples
# at typical
duty-skew:
	tools/duty_skew.sh

crossings: netlists layout seq
	signoff run tools/crossings.toml | tee build/crossings.log

dip: netlists layout seq
	@for corner in tt slow fast; do \
	    signoff sim tools/dip.toml dip --corner $$corner || exit 1; \
	done | tee build/dip.log

drift-kit: netlists layout
	@for corner in tt slow fast; do \
	    signoff sim tools/drift_kit.toml drift --corner $$corner || exit 1; \
	done | tee build/drift_kit.log

# Each sample starts its five core runs at once, so the samples go one at a time
drift-mismatch: netlists layout
	signoff sim tools/drift_mismatch.toml drift_tc --corner tt -j 1 | tee build/drift_mismatch.log

restart: netlists layout seq
	@for corner in tt slow fast; do \
	    for bench in restart falselock nocstart; do \
	        signoff sim tools/restart.toml $$bench --corner $$corner || exit 1; \
	    done; \
	done | tee build/restart.log

clean:
	rm -rf build
