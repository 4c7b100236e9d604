# PYTHON
# make stands up .venv from requirements.txt when it is missing or older than that file, and every Python
# step waits for it. PYTHON=... names another interpreter, which make then takes as it is.
VENV = .venv
PYTHON ?= $(VENV)/bin/python
SETUP = $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

XSCHEM ?= xschem
SIGNOFF ?= signoff

CELLS = guard_ring_nfet guard_ring_pfet pmos_mirror_group latch_pair \
	nmos_mirror_group mux_pair output_buffer hsg_receiver \
	pulldown_pair pulse_generator

# A block's schematic places the cells' own symbols, and its layout places their bare forms.
BLOCKS = mux_level_shifter

BENCHES = hsg_receiver pulse_generator transfer flip cmti short_pulse double_pulse

XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# undo_type memory keeps parallel runs from failing now and then, and an empty bespice_listen_port
# stops each run opening port 2022. The blocks place our own cell symbols, which xschem finds
# through the library path.
XSCHEM_TCL = set spiceprefix 1; set undo_type memory; set bespice_listen_port {}; \
	append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem

# Cell netlists keep the kit's full device format, because its lvs_format drops the diffusion
# areas and perimeters and a schematic run would then have no junctions at all. Netgen ignores
# those properties in LVS.
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set lvs_netlist 0; $(XSCHEM_TCL)'

# A bench is a top-level deck.
BENCH_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 0; set lvs_netlist 0; $(XSCHEM_TCL)'

NETLISTS = $(CELLS:%=build/xschem/%.spice) $(BLOCKS:%=build/xschem/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
BENCH_DECKS = $(BENCHES:%=build/benches/%.spice)
EASEL_SOURCES = $(wildcard easel/*.py easel/cells/*.py)

.PHONY: all test check clean check-guard-rings signoff signoff-rc
.DELETE_ON_ERROR:

all: $(NETLISTS) $(LAYOUTS) $(BENCH_DECKS)

# xschem exits 1 with no netlist when HOME has no .xschem folder, so it is made first.
# The netlist is written beside the target and kept only if it holds the cell's .subckt.
build/xschem/%.spice: xschem/%.sch
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p "$$HOME/.xschem" $(@D)
	$(XSCHEM) $(XSCHEM_FLAGS) -o $(@D) -N $(@F).tmp $<
	@grep -q '^\.subckt $(basename $(@F)) ' $@.tmp || { echo "$@: no .subckt $(basename $(@F)) in the netlist" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# A block's netlist holds the subcircuits of the cells it places, through their symbols.
$(BLOCKS:%=build/xschem/%.spice): $(CELLS:%=xschem/%.sch) $(wildcard xschem/*.sym)

# xschem/tb_NAME.sch becomes build/benches/NAME.spice, kept only if it is a deck that ends in .end
# and defines no subcircuit of its own.
build/benches/%.spice: xschem/tb_%.sch
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p "$$HOME/.xschem" $(@D)
	$(XSCHEM) $(BENCH_FLAGS) -o $(@D) -N $(@F).tmp $<
	@grep -q '^\.end$$' $@.tmp && ! grep -qi '^\.subckt' $@.tmp || { echo "$@: not a top-level deck" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

build/gds/%.gds: $(EASEL_SOURCES) | $(SETUP)
	@mkdir -p $(@D)
	$(PYTHON) -m easel.cells $* $@

# The stamp is written only once both packages import.
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt </dev/null
	$(VENV)/bin/python -c 'import klayout.db, pytest'
	touch $@

test: | $(SETUP)
	$(PYTHON) -m pytest -q tests

check-guard-rings: $(LAYOUTS) | $(SETUP)
	$(PYTHON) -m easel.check $(LAYOUTS)

# The block on the extraction without wire resistance at every corner, and beside it the rc stand-in: its seven
# runs go two at a time, 16 to 20 minutes on two cores, while the main run's 150 shorter runs share them.
# Each run's output is printed whole when it ends.
check: all test check-guard-rings
	$(MAKE) --no-print-directory -j2 --output-sync=target signoff signoff-rc

signoff:
	$(SIGNOFF) run signoff/level_shifter.toml

signoff-rc:
	$(SIGNOFF) run -j 1 signoff/level_shifter_rc.toml

clean:
	rm -rf build
