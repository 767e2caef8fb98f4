PYTHON ?= build/venv/bin/python

.PHONY: all setup logic sizing unit_array test signoff clean

all: logic sizing

setup:
	bash tools/setup.sh

logic:
	$(MAKE) -C rtl all

sizing:
	mkdir -p build/sizing
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/size.py --tables build/sizing | tee build/sizing/sizes.txt

unit_array:
	$(PYTHON) sizing/write_unit_array.py --out cells/unit_array.spice

test: logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s -C rtl bench

signoff: logic
	signoff run signoff/jundac.toml

clean:
	rm -rf build
