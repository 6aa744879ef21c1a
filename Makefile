# Magrest build and checks

PYTHON ?= python3
RTL := rtl/magrest_clock_gate.sv rtl/magrest_ctrl.sv
COSIM := build/cosim/magrest_ctrl.vvp

.PHONY: all cosim test signoff convert tables clean

all: cosim

cosim: $(COSIM)

$(COSIM): $(RTL) benches/magrest_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s magrest_ctrl_cosim $^

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/magrest.toml

convert: cosim
	signoff sim signoff/magrest.toml convert --corner tt
	grep 'magrest decoded' build/signoff/magrest.sim.convert/spec/convert/tt/post.log

tables:
	$(PYTHON) scripts/gmid.py
	$(PYTHON) scripts/delay_table.py

clean:
	rm -rf build
