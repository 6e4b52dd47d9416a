PYTHON ?= python3
CONFIG := signoff/minab.toml
CORNER ?= tt

.PHONY: all rtl top test pytest signoff sim crossings clean

all: rtl

rtl: build/rtl/minab_trim.vvp

build/rtl/minab_trim.vvp: rtl/minab_trim_cosim.sv rtl/minab_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

top: rtl
	signoff sim $(CONFIG) top --corner tt

test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the block benches at the crossings of the specification's ranges, outside CI
crossings: rtl
	signoff run signoff/crossings.toml

clean:
	rm -rf build
