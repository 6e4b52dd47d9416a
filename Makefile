PYTHON ?= python3
CONFIG := signoff/minab.toml
CORNER ?= tt

PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

.PHONY: all rtl layout picture top test pytest signoff sim crossings mismatch thd-points model-thd model-trim plots flow clean

all: rtl layout

rtl: build/rtl/minab_trim.vvp

build/rtl/minab_trim.vvp: rtl/minab_trim_cosim.sv rtl/minab_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

layout: build/gds/output_stage.gds

build/gds/output_stage.gds: layout/output_stage.py
	$(PYTHON_KLAYOUT) layout/output_stage.py $@

# doc/layout.png is generated from the drawn core
picture: build/gds/output_stage.gds
	$(PYTHON_KLAYOUT) layout/picture.py $< doc/layout.png

top: rtl
	signoff sim $(CONFIG) top --corner tt

test: rtl layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/output_stage.toml
	signoff run $(CONFIG)

sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the block benches at the crossings of the specification's ranges, outside CI
crossings: rtl
	signoff run signoff/crossings.toml

# the cal bench at 100 fixed-seed mismatch samples at the two cold corners, outside CI
mismatch: rtl layout
	signoff sim $(CONFIG) cal --corner ss_cold --samples 100 --out build/mismatch/ss_cold
	signoff sim $(CONFIG) cal --corner ff_cold --samples 100 --out build/mismatch/ff_cold

# the thd bench at tt and VDD 3.0 V at eight amplitudes, one run at a time, outside CI, into doc/thd-points.csv
# and doc/thd.png
thd-points: rtl layout
	$(PYTHON) model/characterise.py points

# records made on the model, outside CI, which rewrite doc/model-*.md and the datasheet's curves
model-thd: rtl layout
	$(PYTHON) model/characterise.py thd

model-trim: rtl layout
	$(PYTHON) model/characterise.py trim

plots: rtl layout
	$(PYTHON) model/characterise.py loop

# the trim logic through the stock OpenROAD flow into build/flow
flow:
	bash flow/run.sh

clean:
	rm -rf build
