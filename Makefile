# ---------------------------------------------------------------------------
# Makefile  builds, own tests and sign-off of BOBNUL blocks
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/ctaz_amp.toml
CELLS    := az_core

export PDK_ROOT

.PHONY: all test check plots examples shifts rows clean

# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

all: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl design/%.spice $(wildcard layout/lib/*.tcl)
	@mkdir -p build/gds build/mag
	$(MAGIC) layout/$*.tcl </dev/null > build/$*.magic.log 2>&1 || (tail -40 build/$*.magic.log; exit 1)
	@test -s $@

# ---------------------------------------------------------------------------
# Own tests, then the one sign-off run
# ---------------------------------------------------------------------------

test:
	tclsh tests/run.tcl

check: all test
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Generated documents and rows, run by hand and committed
# ---------------------------------------------------------------------------

plots:
	tclsh doc/plots/noise_psd.tcl

examples:
	tclsh doc/examples/table1_model.tcl 1

shifts:
	tclsh benches/main_amp/shifts.tcl --write benches/main_amp/shifts.txt

rows:
	tclsh signoff/rows.tcl benches/az_core/centres.txt benches/main_amp/shifts.txt signoff/ctaz_amp.rows.toml

clean:
	rm -rf build
