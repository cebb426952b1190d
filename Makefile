PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/mosaicpixel.toml
CORNER ?= typical

.PHONY: all test unit sim rtl rtl-test function crossings clean

all: rtl function

include rtl/rtl.mk

function: rtl layout
	signoff sim $(CONFIG) function --corner typical

sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

test: rtl layout unit rtl-test
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# outside CI: each block's shortest bench at the crossings, table in build/crossings/results.md
crossings:
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build

# drawn core: GDS for signoff/core.toml, and its picture
.PHONY: layout layout-png

layout:
	$(PYTHON_EXE) layout/core.py build/gds/core.gds

layout-png:
	$(PYTHON_EXE) layout/core.py build/gds/core.gds doc/layout.png
