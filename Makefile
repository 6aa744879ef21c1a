# Magrest build and checks

PYTHON ?= python3
RTL := rtl/magrest_clock_gate.sv rtl/magrest_ctrl.sv
COSIM := build/cosim/magrest_ctrl.vvp
GDS := build/gds/integrator1_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all cosim test signoff benchmark convert tables layout layout_image crossings wake-cmfb swing256 population standin accuracy clean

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

# the main job: one conversion on transistors at the slow corner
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
	  signoff sim -j 2 sweeps/crossings.toml $$bench --corner $(CROSSINGS) || status=1; \
	done; exit $$status

# Whole-circuit runs near full scale outside CI: nominal devices, then two mismatch draws that CI
# does not make, at each corner. Every run must complete; the decoded codes are recorded.
population: cosim $(GDS)
	status=0; \
	signoff sim -j 3 sweeps/whole_circuit.toml extremes --corner tt,slow,fast --samples 0 --out build/population/nominal || status=1; \
	signoff sim -j 6 sweeps/whole_circuit.toml extremes --corner tt,slow,fast --samples 2 --seed 7 --out build/population/mismatch || status=1; \
	exit $$status

# Accuracy of the decks' options, outside CI: the dc and full-scale decks at every corner with nominal
# devices, with the decks' options and with the tight reference (benches/tight.inc); every code must equal
# the reference's or lie one step from it.
# The six tight runs are the long pole (about three times the deck's iterations), so they start at once on
# six cores while the six runs with the decks' options share two.
accuracy: cosim $(GDS)
	status=0; \
	signoff sim -j 6 sweeps/whole_circuit.toml dc_tight extremes_tight --corner tt,slow,fast --samples 0 --out build/accuracy/tight & tight=$$!; \
	signoff sim -j 2 sweeps/whole_circuit.toml dc extremes --corner tt,slow,fast --samples 0 --out build/accuracy/landed || status=1; \
	wait $$tight || status=1; \
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/accuracy.py build/accuracy/landed build/accuracy/tight || status=1; \
	exit $$status

# A whole-circuit run that stopped in the sign-off, run again outside CI from the deck that signoff
# wrote, with the fallback options: xtrtol 1, which makes the stops rare at 1.7 times the iterations.
# RUN names the stopped run's folder under build/signoff/magrest/spec (make standin RUN=dc/tt_sample_3);
# the bench's own post command from signoff/magrest.toml decodes it.
FALLBACK_OPTIONS := method=trap reltol=1e-3 xtrtol=1

standin:
	@test -n "$(RUN)" || { echo "make standin RUN=BENCH/CORNER_sample_K names a stopped run"; exit 2; }
	rm -rf build/standin/$(RUN) && mkdir -p build/standin/$(RUN)
	cp -P build/signoff/magrest/spec/$(RUN)/run.sp build/signoff/magrest/spec/$(RUN)/cells.spice build/signoff/magrest/spec/$(RUN)/cosim* build/standin/$(RUN)/
	sed -i 's/^\.options method=.*/.options $(FALLBACK_OPTIONS)/' build/standin/$(RUN)/run.sp
	cd build/standin/$(RUN) && SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/magrest/spice ngspice -b run.sp > run.log 2>&1
	post=$$($(PYTHON) scripts/bench_post.py signoff/magrest.toml $(firstword $(subst /, ,$(RUN)))) && \
	SIGNOFF_DIR=build/standin/$(RUN) sh -c "$$post"

# the second integrator's swing in N = 256 conversions near full scale, outside CI
swing256: cosim $(GDS)
	signoff sim -j 2 sweeps/whole_circuit.toml swing256 --corner slow,fast --out build/swing256

# wake with the CMFB capacitors 0.3 V above their settled charge, outside CI
wake-cmfb: cosim $(GDS)
	signoff sim -j 3 sweeps/whole_circuit.toml wake_cmfb --corner tt,slow,fast --out build/wake_cmfb

clean:
	rm -rf build
