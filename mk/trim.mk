# ============================================================================
# trim.mk: the product trim's full run and its record
# ============================================================================
# Included by the top Makefile; run from the project root. The runs stay under build/trim/full/;
# doc/product-trim.md is the committed record, written even when runs fail.

TRIM_FULL_DIR      := build/trim/full
TRIM_FULL_SAMPLES  ?= 20
TRIM_FULL_JOBS     ?= 4
TRIM_FULL_CORNERS  := tt,ss_cold,ff_hot
TRIM_FULL_RECORD   := doc/product-trim.md

.PHONY: product-trim product-trim-full

# one corner while working: make product-trim CORNER=tt
product-trim: rtl
	$(SIGNOFF) sim $(CONFIG) product_trim --corner $(CORNER) --samples 2 --out build/trim/sim -j 2

# About 4 minutes a run with the drawn blocks' layout (six or seven conversions in 3 processes),
# 63 runs: about an hour on four cores. The record is written before the exit status of the runs
# is passed on, so that failures are recorded too.
product-trim-full: rtl layout
	@mkdir -p $(dir $(TRIM_FULL_DIR))
	status=0; \
	$(SIGNOFF) sim $(CONFIG) product_trim --corner $(TRIM_FULL_CORNERS) --samples $(TRIM_FULL_SAMPLES) \
	  -j $(TRIM_FULL_JOBS) --out $(TRIM_FULL_DIR) > $(TRIM_FULL_DIR).log 2>&1 || status=$$?; \
	tail -20 $(TRIM_FULL_DIR).log; \
	$(PYTHON) benches/product_trim.py record $(TRIM_FULL_DIR) $(TRIM_FULL_RECORD) "make product-trim-full" \
	  || exit 1; \
	exit $$status
