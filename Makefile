# Tilqa library build

CELLS := inv_1 tap_1 fill_1 fill_2 maj3_1 celem2k_1 buf_2 conb_1 tgff_1
SITE := tilqa12t
TEMPLATE := tilqa/template.tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF_CONFIG := signoff/tilqa.toml
TILQA := tclsh tilqa/tilqa.tcl

SCHEMATICS := $(foreach cell,$(CELLS),build/schem/$(cell).spice)
LAYOUTS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
TEMPLATE_FILES := $(TEMPLATE) tilqa/techdata.tcl

# Built cells with an arc description are characterised; the rest have no logic
CHAR_CELLS := $(filter $(CELLS),$(sort $(notdir $(basename $(wildcard cells/*/*.arcs)))))
EXTRACTED := $(foreach cell,$(CELLS),build/extracted/$(cell).spice)
LIBERTY := build/liberty/tilqa_tt_025C_1v80.lib build/liberty/tilqa_ss_100C_1v60.lib
VERILOG := $(foreach cell,$(CELLS),build/verilog/$(cell).v)
SHEETS := $(foreach cell,$(CELLS),build/doc/cells/$(cell).md)
PICTURES := $(foreach cell,$(CELLS),build/doc/cells/$(cell).png)
KIT_LIBERTY := $(foreach corner,tt_025C_1v80 ss_100C_1v60,$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(corner).lib)

# Release-1 block
BLOCK_LEFS := $(foreach cell,$(CELLS),build/lef/$(cell).lef)
# The route comes out the same at any thread count, and one thread costs the least CPU time
BLOCK_THREADS := 1
BLOCK_SEED := 42
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
LAYER_MAP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map

.PHONY: all views schematics layouts extracted characterise block datasheets compare kitchar signoff check test unit update-views clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: check

views: schematics layouts build/lef/$(SITE).lef build/doc/template.md

extracted: $(EXTRACTED)

characterise: $(LIBERTY) $(VERILOG)

schematics: $(SCHEMATICS)

layouts: $(LAYOUTS)

# Netlist a schematic
build/schem/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym cells/netlist.sh
	bash cells/netlist.sh $*

# Draw a layout and write its GDS and LEF
build/gds/%.gds: cells/$$*/$$*.tcl draw/draw.tcl draw/build.tcl $(TEMPLATE_FILES)
	@mkdir -p build/log
	TILQA_CELL=$* TILQA_TEMPLATE=$(TEMPLATE) $(MAGIC) draw/build.tcl </dev/null >build/log/$*.draw.log 2>&1 \
	  || { tail -n 20 build/log/$*.draw.log; exit 1; }
	@grep -q "^draw: wrote $*" build/log/$*.draw.log || { tail -n 20 build/log/$*.draw.log; exit 1; }
	@echo "drew $*"

# The layout rule writes each cell's LEF beside its GDS
$(BLOCK_LEFS): build/lef/%.lef: build/gds/%.gds
	@test -s $@ || { echo "no LEF written for $*"; exit 1; }

build/lef/$(SITE).lef: tilqa/site_lef.tcl $(TEMPLATE_FILES)
	tclsh tilqa/site_lef.tcl $@ $(TEMPLATE)

build/doc/template.md: tilqa/template_doc.tcl $(TEMPLATE_FILES)
	tclsh tilqa/template_doc.tcl $@ $(TEMPLATE)

# Extract every cell in one run, as the sign-off's checks will simulate it
$(EXTRACTED) &: $(SCHEMATICS) $(LAYOUTS) $(SIGNOFF_CONFIG)
	@mkdir -p build/log
	signoff extract $(SIGNOFF_CONFIG) $(CELLS) >build/log/extract.log 2>&1 || { tail -n 20 build/log/extract.log; exit 1; }
	@for cell in $(CELLS); do test -s build/extracted/$$cell.spice || { echo "no extracted netlist for $$cell"; exit 1; }; done

# Characterise every corner and write Liberty and the Verilog models
$(LIBERTY) $(VERILOG) &: $(EXTRACTED) $(wildcard char/*.tcl) $(wildcard cells/*/*.arcs) $(wildcard cells/*/*.v) \
    signoff/tilqa.limits.toml
	@mkdir -p build/log
	tclsh char/char.tcl $(CHAR_CELLS) >build/log/char.log 2>&1 || { tail -n 20 build/log/char.log; exit 1; }
	@tail -n 3 build/log/char.log

block: build/block/block.gds build/doc/block.png

# Write the block's netlist and constraints from the library's cells
build/block/block.v build/block/block.sdc &: block/block.tcl tilqa/lef.tcl $(BLOCK_LEFS)
	tclsh block/block.tcl build/block/block.v build/block/block.sdc $(BLOCK_LEFS)

# Place and route the block; the committed tt Liberty serves only its timing report, so the
# block need not wait for characterisation
build/block/block.odb build/block/block.def &: build/block/block.v build/block/block.sdc block/flow.tcl block/taps.tcl \
    $(BLOCK_LEFS) build/lef/$(SITE).lef liberty/tilqa_tt_025C_1v80.lib $(TEMPLATE_FILES)
	@mkdir -p build/log
	BLOCK_DIR=build/block BLOCK_VERILOG=build/block/block.v BLOCK_SDC=build/block/block.sdc \
	  TECH_LEF=$(TECH_LEF) SITE_LEF=build/lef/$(SITE).lef CELL_LEFS="$(BLOCK_LEFS)" LIBERTY=liberty/tilqa_tt_025C_1v80.lib \
	  TEMPLATE=$(TEMPLATE) THREADS=$(BLOCK_THREADS) SEED=$(BLOCK_SEED) \
	  openroad -no_init -exit block/flow.tcl </dev/null >build/log/block.flow.log 2>&1 \
	  || { tail -n 20 build/log/block.flow.log; exit 1; }
	@grep '^flow:' build/log/block.flow.log

# Merge the routed DEF with the cells' GDS
build/block/block.gds: build/block/block.def block/merge.py $(LAYOUTS) $(BLOCK_LEFS)
	klayout -zz -r block/merge.py -rd design=tilqa_block -rd def_file=build/block/block.def \
	  -rd out_file=$(CURDIR)/build/block/block.gds -rd layer_map=$(LAYER_MAP) \
	  -rd lefs="$(TECH_LEF) $(addprefix $(CURDIR)/,$(BLOCK_LEFS))" \
	  -rd cell_gds="$(addprefix $(CURDIR)/,$(LAYOUTS))"

# Draw the routed block
build/doc/block.png: build/block/block.gds draw/png.py
	@mkdir -p build/doc
	klayout -zz -r draw/png.py -rd gds=build/block/block.gds -rd cell=tilqa_block -rd png=$@ -rd width=600

# Write a cell's datasheet from the committed views and draw its layout
build/doc/cells/%.md build/doc/cells/%.png: build/gds/%.gds lef/%.lef lef/$(SITE).lef $(wildcard liberty/*.lib) \
    $$(wildcard cells/$$*/$$*.arcs) $(KIT_LIBERTY) $(wildcard char/*.tcl) tilqa/lef.tcl draw/png.py
	@mkdir -p build/log
	tclsh char/datasheet.tcl $* >build/log/$*.sheet.log 2>&1 || { tail -n 20 build/log/$*.sheet.log; exit 1; }

datasheets: $(SHEETS) $(PICTURES)

# Characterise the kit's flop with the project's sequential code and set it beside the kit's Liberty
KIT_FLOP := sky130_fd_sc_hd__dfxtp_1

# Set each logic cell beside its kit cell in one bench, ending with the kit flop's page
compare: extracted kitchar
	tclsh benches/compare.tcl

build/extracted/$(KIT_FLOP).spice: $(SIGNOFF_CONFIG)
	@mkdir -p build/log
	signoff extract $(SIGNOFF_CONFIG) $(KIT_FLOP) >build/log/extract.$(KIT_FLOP).log 2>&1 \
	  || { tail -n 20 build/log/extract.$(KIT_FLOP).log; exit 1; }

kitchar: build/extracted/$(KIT_FLOP).spice
	tclsh benches/kitchar.tcl

# Copy freshly built views over the committed ones
update-views: views characterise
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) build/lef/$(SITE).lef lef/
	cp build/doc/template.md doc/template.md
	cp $(LIBERTY) liberty/
	cp $(VERILOG) verilog/
	$(MAKE) --no-print-directory datasheets
	@mkdir -p doc/cells
	cp $(SHEETS) $(PICTURES) doc/cells/
	$(MAKE) --no-print-directory block
	cp build/doc/block.png doc/block.png

signoff: views characterise block
	signoff run $(SIGNOFF_CONFIG)

# Tilqa's own checks, the whole sign-off and the Tilqa report, each run
# even when the one before it fails
check: views characterise block datasheets
	@status=0; $(TILQA) check $(LAYOUTS) $(foreach cell,$(CELLS),build/lef/$(cell).lef) || status=1; \
	  signoff run $(SIGNOFF_CONFIG) || status=1; \
	  $(TILQA) report || status=1; \
	  exit $$status

unit:
	tclsh tests/all.tcl

# Unit tests, then everything check runs
test: views characterise block
	@status=0; tclsh tests/all.tcl || status=1; \
	  $(MAKE) --no-print-directory check || status=1; \
	  exit $$status

clean:
	rm -rf build
