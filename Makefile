SIGNOFF ?= signoff
TCLSH ?= tclsh
MAGIC ?= magic
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit layout rules signoff converge crossings stalls spectrum plots wires clean

SIMDIR := build/signoff/thrumboot.sim

sim: layout
	$(SIGNOFF) sim signoff/thrumboot.toml function --corner tt
	@grep '^sample' $(SIMDIR).function/spec/function/tt/run.log
	$(SIGNOFF) sim signoff/thrumboot.toml sfdr --corner tt
	@echo "held samples (V, mid-hold, after 3 warm-up clocks):"
	@cat $(SIMDIR).sfdr/spec/sfdr/tt/held.txt | tr '\n' ' '; echo
	@cat $(SIMDIR).sfdr/spec/sfdr/tt/post.log

test: unit layout rules signoff

unit:
	$(TCLSH) tests/all.tcl

# magic picks up stale cells from its working folder, so it starts in an empty one
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/clkgen.tcl </dev/null
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/thrumboot.tcl </dev/null
	test -s build/layout/core.gds
	test -s build/layout/clkgen.gds
	test -s build/layout/thrumboot.gds
	test -s build/layout/thrumboot.lef

# LU.b and wide-metal spacing on the built core, clkgen and macro
rules: layout
	$(PYTHON_EXE) layout/rules.py build/layout/core.gds core
	$(PYTHON_EXE) layout/rules.py build/layout/clkgen.gds clkgen
	$(PYTHON_EXE) layout/rules.py build/layout/thrumboot.gds thrumboot

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

crossings:
	$(TCLSH) benches/crossings.tcl

# the model's 4096-point spectrum at tt, with its SFDR, SNDR and THD
spectrum:
	$(TCLSH) doc/plots.tcl spectrum

# the datasheet's plots from runs at tt, written into doc/
plots: layout
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }
	$(TCLSH) doc/plots.tcl

converge:
	$(TCLSH) benches/converge.tcl

# clock-edge stalls with and without the edge time points, in runs/stalls.txt
stalls:
	$(TCLSH) benches/stalls.tcl

# the benches' top-level wire loads: each net's capacitance in the extracted
# macro less what the extracted core and clkgen attach to it
wires: layout
	$(SIGNOFF) extract signoff/core.toml core
	$(SIGNOFF) extract signoff/clkgen.toml clkgen
	$(SIGNOFF) extract signoff/macro.toml thrumboot
	$(TCLSH) tcl/wires.tcl benches/wires.spice build/extracted/thrumboot.spice ip/thrumboot.spice \
		build/extracted/core.spice build/extracted/clkgen.spice

clean:
	rm -rf build
