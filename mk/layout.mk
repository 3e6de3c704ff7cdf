# ============================================================================
# layout.mk: the drawn core, Magic in batch
# ============================================================================
# Each layout/CELL.tcl draws CELL and writes build/layout/CELL.gds. GDS, .mag and extraction output
# stay in build/.

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN      := ztc_core op1
LAYOUT_DIR := build/layout

.PHONY: layout

layout: $(DRAWN:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_DIR)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	test -s $@ || { echo "layout: $@ was not written"; tail -20 $(LAYOUT_DIR)/$*.log; exit 1; }

# ---- pictures of the drawn blocks for doc/ ----------------------------------
# KLayout's Python module draws them; PYTHON_EXE is the interpreter that has it.
PYTHON_EXE ?= python3
.PHONY: layout-png

layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/png.py $(LAYOUT_DIR)/$$cell.gds doc/$$cell.png || exit 1; done
