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

# slow and cold at 3.6 V with VDDD at 1.08 V, then fast and hot at 3.0 V
crossings: rtl
	for bench in input bias comparator level_shift stage; do \
	  signoff sim $(CONFIG) $$bench --corner ss_cold --at vdd=3.6 --samples 0 || exit 1; \
	  signoff sim $(CONFIG) $$bench --corner ff_hot --at vdd=3.0 --samples 0 || exit 1; \
	done

clean:
	rm -rf build
