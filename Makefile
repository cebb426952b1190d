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

# drawn core: GDS for signoff/core.toml, and its picture; the latch-up check LU.b judges each part
# of the N+ active, which the kit's rule deck in the sign-off DRC does not
.PHONY: layout layout-png

layout:
	$(PYTHON_EXE) layout/core.py build/gds/core.gds
	$(PYTHON_EXE) tools/latchup.py build/gds/core.gds

layout-png:
	$(PYTHON_EXE) layout/core.py build/gds/core.gds doc/layout.png
