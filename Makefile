# ilogsizer: the main job builds every netlist and layout from source; `make check`
# passes the tests and signs off each design.
#
#   make          gm/ID tables, compiled databases, sizing, netlists, GDS and LEF of every block, and the
#                 lowpass1's extracted netlist with its wells' junctions, into build/
#   make views    copies the built tables, netlists, LEF, sizing and compiler reports over the committed views
#   make klvs     the kit's KLayout LVS deck on each array block against its netlist
#   make check    cargo test, the array check on each array block, `signoff run` whole on
#                 each block, `make klvs`, then the pending list

BLOCKS   := lowpass1 mirrors ptat
# Blocks signed off at schematic level, with a netlist and no layout yet.
SCHEMATICS := lowpass2
# Blocks drawn by `ilogsizer array` from an array description: the mirror arrays.
ARRAYS   := mirrors
CARGO    ?= cargo
BIN      := target/release/ilogsizer
SIGNOFF  ?= signoff
SHELL    := /bin/bash
PYTHON   ?= $(or $(PYTHON_EXE),python3)
KIT_LVS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

NETLISTS := $(BLOCKS:%=build/views/netlist/%.spice) $(SCHEMATICS:%=build/views/netlist/%.spice)
PLACES   := $(ARRAYS:%=build/views/placement/%.txt)
CDLS     := $(ARRAYS:%=build/views/netlist/%.cdl)
TABLES   := build/views/tables/isolbox.csv
LEFS     := $(BLOCKS:%=build/views/lef/%.lef)
GDS      := $(BLOCKS:%=build/gds/%.gds)

.PHONY: all views test check check-array signoff klvs pending clean FORCE
.DELETE_ON_ERROR:

# Blocks compiled from a state space ([filter] in designs/BLOCK.toml) into their design
# database build/BLOCK/design.toml, with the report docs/BLOCK-compiled.md.
COMPILED := lowpass1 lowpass2
DBS      := $(COMPILED:%=build/%/design.toml)
# Blocks with sizes given by name are sized first (build/BLOCK/sizing.json), from the
# committed gm/ID tables.
SIZED    := lowpass1
SIZINGS  := $(SIZED:%=build/%/sizing.json)
WELLS    := $(SIZED:%=build/extracted/%_wells.spice)

all: $(TABLES) $(DBS) $(SIZINGS) $(NETLISTS) $(GDS) $(LEFS) $(WELLS) $(PLACES) $(CDLS)

build/%/design.toml build/views/docs/%-compiled.md: designs/%.toml $(BIN)
	$(BIN) compile $* --out build/views

# lowpass2's core takes lowpass1's sizes and unit, and reads n UT from the tables.
build/lowpass2/design.toml: build/lowpass1/sizing.json $(wildcard tables/*.csv)

# Magic's extraction (through signoff) with the isolated wells' junctions put back: the
# netlist that signoff's spec check simulates for these blocks (design review R11).
# Magic's own run needs the configuration without the `extracted` line that names the result.
build/extracted/%_wells.spice: build/gds/%.gds build/views/netlist/%.spice $(SIZINGS) signoff/%.toml
	mkdir -p build/extracted
	sed '/^extracted = /d' signoff/$*.toml > build/extracted/$*.magic.toml
	$(SIGNOFF) extract build/extracted/$*.magic.toml $*
	$(BIN) wells $* --extracted build/extracted/$*.spice --out $@

# gm/ID tables and the isolated well's junction, from ngspice sweeps of the kit's models.
$(TABLES): designs/gmid.toml $(BIN)
	$(BIN) gmid --out build/views

$(BIN): FORCE
	$(CARGO) build --release --locked

# The sizer reads the committed tables: a change of them re-sizes.
build/%/sizing.json build/views/docs/%-sizing.md: designs/%.toml build/%/design.toml $(BIN) $(wildcard tables/*.csv tables/widths/*.csv)
	$(BIN) size $* --out build/views

# An array block's views in one run; the sizer reads the committed tables for its units.
$(foreach a,$(ARRAYS),build/views/netlist/$(a).spice build/gds/$(a).gds build/views/lef/$(a).lef build/views/placement/$(a).txt build/views/docs/$(a)-sizing.md) &: \
		$(ARRAYS:%=designs/%.toml) $(BIN) $(wildcard tables/*.csv tables/widths/*.csv)
	for a in $(ARRAYS); do $(BIN) array $$a --out build/views; done

# The kit's KLayout LVS deck reads the kit's devices as M and C elements only, so the
# arrays' netlists are also written in that form (scripts/klvs.py, docs/klvs.md).
build/views/netlist/%.cdl: build/views/netlist/%.spice scripts/klvs.py
	$(PYTHON) scripts/klvs.py cdl $< $@

build/views/netlist/%.spice: designs/%.toml $(BIN) $(DBS) $(SIZINGS)
	$(BIN) netlist $* --out build/views

build/gds/%.gds build/views/lef/%.lef: designs/%.toml $(BIN) $(DBS) $(SIZINGS)
	$(BIN) layout $* --out build/views

views: all
	mkdir -p netlist lef
	for b in $(BLOCKS); do cp build/views/netlist/$$b.spice netlist/; cp build/views/lef/$$b.lef lef/; done
	for b in $(SCHEMATICS); do cp build/views/netlist/$$b.spice netlist/; done
	mkdir -p placement && for a in $(ARRAYS); do cp build/views/placement/$$a.txt placement/; cp build/views/netlist/$$a.cdl netlist/; cp build/views/docs/$$a-sizing.md docs/; done
	mkdir -p tables/widths && cp build/views/tables/*.csv tables/ && cp build/views/tables/widths/*.csv tables/widths/
	for b in $(SIZED); do cp build/views/docs/$$b-sizing.md docs/; done
	for b in $(COMPILED); do cp build/views/docs/$$b-compiled.md docs/; done

test:
	@mkdir -p build
	set -o pipefail; $(CARGO) test --release --locked 2>&1 | tee build/test.log
	@awk '/^test result:/ { p += $$4; f += $$6 } END { printf "tests: %d passed, %d failed\n", p, f }' build/test.log | tee build/test-summary.txt

# Every array block is checked, and the target fails at the end if any of them failed.
check-array: $(ARRAYS:%=build/gds/%.gds) $(BIN)
	@fail=0; for a in $(ARRAYS); do \
	  echo "== ilogsizer check-array $$a"; \
	  $(BIN) check-array $$a || fail=1; \
	done; exit $$fail

signoff: all
	@set -e; for b in $(BLOCKS) $(SCHEMATICS); do \
	  echo "== signoff run signoff/$$b.toml"; \
	  $(SIGNOFF) run signoff/$$b.toml; \
	done

# run_lvs.py exits 0 on a mismatch: scripts/klvs.py reads the deck's log and database and
# fails on a mismatch, on a run that did not finish and on a report it cannot read.
klvs: $(CDLS) $(ARRAYS:%=build/gds/%.gds)
	@fail=0; for a in $(ARRAYS); do \
	  echo "== klvs $$a: run_lvs.py on build/gds/$$a.gds against build/views/netlist/$$a.cdl"; \
	  $(PYTHON) scripts/klvs.py run --deck $(KIT_LVS) build/gds/$$a.gds build/views/netlist/$$a.cdl build/klvs/$$a || fail=1; \
	done; exit $$fail

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

check: test check-array signoff klvs pending

clean:
	rm -rf build
