# Magrest build and checks

PYTHON ?= python3
RTL := rtl/magrest_clock_gate.sv rtl/magrest_ctrl.sv
COSIM := build/cosim/magrest_ctrl.vvp
GDS := build/gds/integrator1_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all cosim test signoff benchmark convert tables layout layout_image crossings clean

all: cosim

cosim: $(COSIM)

$(COSIM): $(RTL) benches/magrest_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s magrest_ctrl_cosim $^

test: cosim
	$(PYTHON) -m pytest -q tests

# both configurations always run, and either verdict can fail the target
signoff: cosim $(GDS)
	status=0; \
	signoff run signoff/integrator1_core.toml || status=1; \
	signoff run signoff/magrest.toml || status=1; \
	exit $$status

benchmark: cosim $(GDS)
	$(PYTHON) scripts/benchmark.py

# the slow corner, whose convert run has completed in every CI run (whole-circuit runs can stop in ngspice)
convert: cosim $(GDS)
	signoff sim signoff/magrest.toml convert --corner slow
	grep 'magrest decoded' build/signoff/magrest.sim.convert/spec/convert/slow/post.log

layout: $(GDS)

$(GDS): layout/integrator1_core.py
	$(KLAYOUT) -r layout/integrator1_core.py

layout_image:
	$(KLAYOUT) -rd image=doc/integrator1_core_layout.png -r layout/integrator1_core.py

tables:
	$(PYTHON) scripts/gmid.py
	$(PYTHON) scripts/delay_table.py

# block benches at the corner crossings, outside CI
CROSSINGS := slow_hot,fast_cold,fast_low,slow_bcs,fast_wcs

crossings:
	status=0; for bench in ota comparator clockgen settle stability startup; do \
	  signoff sim -j 2 signoff/crossings.toml $$bench --corner $(CROSSINGS) || status=1; \
	done; exit $$status

clean:
	rm -rf build
