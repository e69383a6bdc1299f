BUILD := build
PROGRAM_BUILD := $(BUILD)/program
ASLEW := $(PROGRAM_BUILD)/aslew
CELLS := asdly asswd asdff astap asdcap2 asdcap3
# the driver segments, one cell for each weight in spec.toml
SEGMENTS := $(shell python3 -c 'import tomllib; print(" ".join(f"asseg_w{w}" for w in tomllib.load(open("spec.toml", "rb"))["segment"]["weights"]))')
JOBS ?= $(shell nproc)
CORNER ?= typ
SLEW_NETLIST ?= $(BUILD)/extracted/asseg_array.spice

# Debian packages that the build and the tests use; the EDA tools and the kit are on the machine
PACKAGES := cmake g++ make pkgconf rsync libboost-dev libtomlplusplus-dev nlohmann-json3-dev \
            libcli11-dev catch2 iverilog

SLICES := $(foreach c,$(CELLS),$(BUILD)/slices/$(c).gds)
BLOCKS := $(foreach c,$(SEGMENTS),$(BUILD)/blocks/$(c).gds)
NETLISTS := $(foreach c,$(CELLS) $(SEGMENTS),$(BUILD)/schematics/$(c).spice)
EXTRACTED := $(BUILD)/extracted/cells.done
LIBERTY := $(BUILD)/lib/aslew_typ.lib $(BUILD)/lib/aslew_slow.lib $(BUILD)/lib/aslew_fast.lib

BLOCK := $(BUILD)/block
PYTHON_EXE ?= python3
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc

SHELL := /bin/bash

.PHONY: all setup packages program slices blocks schematics extracted lib views block benches sim test unit signoff clean rebuild
.DELETE_ON_ERROR:

all: slices blocks schematics lib block

packages:
	@echo $(PACKAGES)

setup:
	@missing=""; for p in $(PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" != 0 ]; then echo "make setup: missing Debian packages:$$missing (run as root)"; exit 1; fi; \
	  apt-get update && apt-get install -y --no-install-recommends $$missing; \
	fi

program: $(ASLEW)

# cmake runs every time, but the program's date moves only when it relinks, so the slices and
# Liberty files that depend on it are made again only then
$(ASLEW): rebuild | setup
	cmake -S . -B $(PROGRAM_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(PROGRAM_BUILD) -j $(JOBS)

rebuild:

slices: $(SLICES)

$(BUILD)/slices/%.gds: cells/%.sym spec.toml $(ASLEW)
	@mkdir -p $(@D)
	$(ASLEW) slice $< -o $@

# asdcap comes in widths of whole tracks from one source
$(BUILD)/slices/asdcap%.gds: cells/asdcap.sym spec.toml $(ASLEW)
	@mkdir -p $(@D)
	$(ASLEW) slice $< -D tracks=$* -o $@

blocks: $(BLOCKS) $(BUILD)/blocks/asseg_array.gds

$(BUILD)/blocks/asseg_w%.gds: spec.toml $(ASLEW)
	@mkdir -p $(@D)
	$(ASLEW) segment --weight $* -o $@

# the segments stacked in their pad column, flat, for the slew bench
$(BUILD)/blocks/asseg_array.gds: $(BLOCKS) tools/segment_array.py spec.toml
	$(PYTHON_EXE) tools/segment_array.py --blocks $(@D) --output $@

$(BUILD)/schematics/asseg_array.spice: $(foreach c,$(SEGMENTS),$(BUILD)/schematics/$(c).spice) schematics/segment.py spec.toml
	python3 schematics/segment.py asseg_array $(@D) --array

$(BUILD)/extracted/asseg_array.spice: $(BUILD)/blocks/asseg_array.gds $(BUILD)/schematics/asseg_array.spice signoff/asseg_array.toml
	signoff extract signoff/asseg_array.toml asseg_array

schematics: $(NETLISTS)

$(BUILD)/schematics/%.spice: schematics/%.sch schematics/%.sym schematics/netlist.sh
	bash schematics/netlist.sh $* $(@D)

$(BUILD)/schematics/asseg_w%.spice: schematics/asseg.sch schematics/asseg.sym schematics/segment.py schematics/netlist.sh spec.toml
	bash schematics/netlist.sh asseg_w$* $(@D)

# signoff extract writes the flat netlists that the characterisation and signoff's arcs both simulate
extracted: $(EXTRACTED)

$(EXTRACTED): $(SLICES) $(BLOCKS) $(NETLISTS) signoff/aslew.toml
	@mkdir -p $(@D)
	signoff extract signoff/aslew.toml $(CELLS) $(SEGMENTS)
	@touch $@

# typ writes the Verilog models too; slow waits for it and fast for slow, so that each run has every core
lib: $(LIBERTY)

$(BUILD)/lib/aslew_typ.lib: $(EXTRACTED) cells/char.toml signoff/aslew.limits.toml $(ASLEW)
	@mkdir -p $(@D)
	@SECONDS=0; $(ASLEW) char --corner typ -o $@ --verilog $(BUILD)/verilog && \
	echo "aslew char --corner typ: $$SECONDS s, $$(nproc) processors"

$(BUILD)/lib/aslew_slow.lib: $(EXTRACTED) cells/char.toml signoff/aslew.limits.toml $(ASLEW) | $(BUILD)/lib/aslew_typ.lib
	@mkdir -p $(@D)
	@SECONDS=0; $(ASLEW) char --corner slow -o $@ && \
	echo "aslew char --corner slow: $$SECONDS s, $$(nproc) processors"

$(BUILD)/lib/aslew_fast.lib: $(EXTRACTED) cells/char.toml signoff/aslew.toml signoff/aslew.limits.toml $(ASLEW) | $(BUILD)/lib/aslew_slow.lib
	@mkdir -p $(@D)
	@SECONDS=0; $(ASLEW) char --corner fast -o $@ && \
	echo "aslew char --corner fast: $$SECONDS s, $$(nproc) processors"

# copies the built views into the committed folders, which signoff's rebuilt check compares
views: lib slices blocks
	@mkdir -p lib lef verilog
	cp $(LIBERTY) lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(foreach c,$(CELLS),$(BUILD)/slices/$(c).lef) $(BUILD)/slices/aslew_slice.lef lef/
	@mkdir -p lef/blocks
	cp $(foreach c,$(SEGMENTS),$(BUILD)/blocks/$(c).lef) lef/blocks/

# the routed block of the row slices, with the kit's antenna deck on its GDS and hold at fast; the
# summary ends with the flow's wall time. run_drc.py gives its --density_thr to every deck as the
# thread count.
block: $(BLOCK)/done

$(BLOCK)/done: $(SLICES) $(LIBERTY) structures/block.v structures/block.sdc $(wildcard flow/*) spec.toml
	@rm -rf $(BLOCK) && mkdir -p $(BLOCK)/antenna
	@SECONDS=0; \
	SPEC=spec.toml SLICES=$(BUILD)/slices LIBERTY=$(BUILD)/lib/aslew_typ.lib NETLIST=structures/block.v RUN=$(BLOCK) THREADS=$(JOBS) \
	  openroad -exit -no_init -log $(BLOCK)/flow.log flow/block.tcl > $(BLOCK)/openroad.txt 2>&1 \
	  || { tail -n 20 $(BLOCK)/openroad.txt; exit 1; }; \
	$(PYTHON_EXE) flow/block_gds.py --def $(BLOCK)/6_final.def --slices $(BUILD)/slices --out $(BLOCK)/6_final.gds || exit 1; \
	drc=0; \
	$(PYTHON_EXE) $(KIT_DRC)/run_drc.py --path=$(BLOCK)/6_final.gds --topcell=block --antenna_only \
	  --density_thr=$(JOBS) --run_dir=$(BLOCK)/antenna > $(BLOCK)/antenna/run_drc.txt 2>&1 || drc=$$?; \
	$(PYTHON_EXE) flow/antenna_report.py --deck $(KIT_DRC)/rule_decks/antenna.drc --top block \
	  --report $(BLOCK)/antenna/6_final_block_antenna.lyrdb --log $(BLOCK)/antenna/6_final_block_antenna.log \
	  > $(BLOCK)/antenna_deck.txt; \
	report=$$?; cat $(BLOCK)/antenna_deck.txt; \
	if [ $$report != 0 ] || [ $$drc != 0 ]; then \
	  echo "make block: the kit antenna deck failed (run_drc.py status $$drc, antenna_report.py status $$report), see $(BLOCK)/antenna"; \
	  exit 1; \
	fi; \
	echo "kit antenna deck: $$(tail -n 1 $(BLOCK)/antenna_deck.txt | sed 's/^antenna_report: [^ ]*: //')" >> $(BLOCK)/summary.txt; \
	echo "flow wall time: $$SECONDS s" >> $(BLOCK)/summary.txt
	@RUN=$(BLOCK) LIBERTY=$(BUILD)/lib/aslew_fast.lib SDC=structures/block.sdc \
	  openroad -exit -no_init -log $(BLOCK)/timing.log flow/block_sta.tcl > $(BLOCK)/timing_openroad.txt 2>&1 \
	  || { tail -n 20 $(BLOCK)/timing_openroad.txt; exit 1; }
	@cat $(BLOCK)/summary.txt $(BLOCK)/timing.txt
	@touch $@

# the stage delay bench loads each tap with the kit's flop until asdff is drawn
benches: extracted
	signoff extract signoff/aslew.toml sg13g2_dfrbp_1 sg13g2_nor2b_1 sg13g2_dlygate4sd1_1
	for corner in typ slow fast; do $(PYTHON_EXE) benches/bench.py stage --corner $$corner || exit 1; done
	for corner in typ slow; do $(PYTHON_EXE) benches/bench.py compare --corner $$corner || exit 1; done
	for corner in typ slow fast; do $(PYTHON_EXE) benches/bench.py power --corner $$corner || exit 1; done
	for corner in typ slow; do \
	  $(PYTHON_EXE) benches/bench.py flop --corner $$corner --netlist $(BUILD)/extracted/asdff.spice \
	    --kit-netlist $(BUILD)/extracted/sg13g2_dfrbp_1.spice --lef $(BUILD)/slices || exit 1; \
	done

# the slew bench of the segmented driver at one corner, one ngspice run per setting and, at typ,
# the hand check; SLEW_NETLIST may name the stand-in of benches/slew_standin.py until the
# extracted array exists
sim: $(SLEW_NETLIST)
	$(PYTHON_EXE) benches/slew.py --corner $(CORNER) --netlist $(SLEW_NETLIST) --jobs $(JOBS)

test: unit signoff

unit: program
	ctest --test-dir $(PROGRAM_BUILD) --output-on-failure -j $(JOBS)

# the verdict is each run's last line; build/signoff.txt and build/signoff_array.txt keep the whole
# runs for CI
signoff: all $(BUILD)/extracted/asseg_array.spice
	@set -o pipefail; signoff run signoff/aslew.toml 2>&1 | tee $(BUILD)/signoff.txt
	@set -o pipefail; signoff run signoff/asseg_array.toml 2>&1 | tee $(BUILD)/signoff_array.txt

clean:
	rm -rf $(BUILD)
