# Tilqa library build

CELLS := inv_1 tap_1 fill_1 fill_2 maj3_1 celem2k_1 buf_2 conb_1
SITE := tilqa12t
TEMPLATE := tilqa/template.tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF_CONFIG := signoff/tilqa.toml

SCHEMATICS := $(foreach cell,$(CELLS),build/schem/$(cell).spice)
LAYOUTS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
TEMPLATE_FILES := $(TEMPLATE) tilqa/techdata.tcl

.PHONY: all views schematics layouts signoff test unit update-views clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views signoff

views: schematics layouts build/lef/$(SITE).lef build/doc/template.md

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

build/lef/$(SITE).lef: tilqa/site_lef.tcl $(TEMPLATE_FILES)
	tclsh tilqa/site_lef.tcl $@ $(TEMPLATE)

build/doc/template.md: tilqa/template_doc.tcl $(TEMPLATE_FILES)
	tclsh tilqa/template_doc.tcl $@ $(TEMPLATE)

# Copy freshly built views over the committed ones
update-views: views
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) build/lef/$(SITE).lef lef/
	cp build/doc/template.md doc/template.md

signoff: views
	signoff run $(SIGNOFF_CONFIG)

unit:
	tclsh tests/all.tcl

# Unit tests and the whole sign-off, which runs even when a unit test fails
test: views
	@status=0; tclsh tests/all.tcl || status=1; \
	  signoff run $(SIGNOFF_CONFIG) || status=1; \
	  exit $$status

clean:
	rm -rf build
