# Kersamp: build, read and check
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kersamp.toml
DRAWN := int_core preamp hold

.PHONY: all read check test signoff pending cputime noise-table datasheet crossings clean layout extracted

all: cosim

include Makefile.cosim

# One M = 64 read at the typical corner: dark read, then a 20-electron packet
read: cosim extracted
	$(SIGNOFF) sim $(CONFIG) read_m64 --corner tt

test:
	$(PYTHON) -m pytest -q tests

# What CI runs. The CPU table is printed whatever the verdict and gates nothing.
check: cosim extracted test
	@status=0; for cell in $(DRAWN); do $(SIGNOFF) run signoff/$$cell.toml || status=$$?; done; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(PYTHON) -m kersamp.cputime --run build/signoff/kersamp $(DRAWN:%=build/signoff/%) || echo "CPU table incomplete"; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@sed -e '/^\s*$$/d' -e '/^\s*#/d' -e 's/^/  /' signoff/pending

# CPU time of every bench run of the last signoff run; rewrites doc/cpu_time.rst
cputime:
	$(PYTHON) -m kersamp.cputime --run build/signoff/kersamp $(DRAWN:%=build/signoff/%) --out doc/cpu_time.rst

# Read noise by device group at every corner, on the schematic, whose device names the groups use; rewrites doc/noise_groups.rst
NOISE_GROUPS := build/signoff/kersamp.sim.noise_groups/spec/noise_groups
noise-table:
	$(SIGNOFF) sim $(CONFIG) noise_groups --schematic -j 2 --corner tt,ss_cold,ss_hot,ff_hot
	$(PYTHON) -m kersamp.noise_groups $(NOISE_GROUPS)/tt/noise_groups.json $(NOISE_GROUPS)/ss_cold/noise_groups.json \
	    $(NOISE_GROUPS)/ss_hot/noise_groups.json $(NOISE_GROUPS)/ff_hot/noise_groups.json --out doc/noise_groups.rst

# The datasheet's generated parts from the last whole signoff run: the table of characteristics, the
# model's noise by group beside the .noise estimate, and the plots. RUN names that run in the captions.
RUN ?= the last signoff run
datasheet:
	$(PYTHON) -m kersamp.datasheet_table --name "$(RUN)" --out doc/datasheet_table.rst
	$(PYTHON) -m kersamp.model_table --out doc/noise_model.rst --note "Run: $(RUN)."
	$(PYTHON) -m kersamp.datasheet_plots --name "$(RUN)" --out doc

# Each block's shortest bench and read_m16 at the crossings of the specification's ranges, outside CI;
# rewrites doc/crossings.rst whatever the verdict
crossings: cosim extracted
	-$(SIGNOFF) run crossings/crossings.toml -j 3
	$(PYTHON) -m kersamp.crossings --out doc/crossings.rst

# Drawn blocks: build/layout/CELL.gds and doc/CELL_layout.png, with the kit's PCells
layout:
	@for cell in $(DRAWN); do \
	    "$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}" layout/$$cell.py || exit 1; \
	done

# Each drawn block extracted by signoff, then its fingers merged for the channel's benches
extracted: layout
	@for cell in $(DRAWN); do \
	    $(SIGNOFF) extract signoff/$$cell.toml $$cell && \
	    $(PYTHON) -m kersamp.merge_fingers build/extracted/$$cell.spice --out build/extracted/$${cell}_merged.spice || exit 1; \
	done

clean:
	rm -rf build
