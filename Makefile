CONFIG := signoff/tickbridge.toml
BENCHES := psr chopper_path gain swing noise loop step idd main offset modes slew powerdown chop_offset chop
CORNER ?= tt,ss_cold,ss_hot,ff_hot
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3

# the post scripts and checks that signoff runs call python3 from PATH
export PATH := $(VENV)/bin:$(PATH)

.PHONY: bench opcheck test signoff crossings layout plots extract datasheet logic cosim flow clean

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

bench: $(VENV)/.done
	$(PYTHON) -m tickbridge.table --config $(CONFIG) --corner $(CORNER) $(BENCHES)

opcheck: $(VENV)/.done
	$(PYTHON) -m tickbridge.table --config $(CONFIG) --corner $(CORNER) --schematic --out build/opcheck opcheck

test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/.done
	signoff run $(CONFIG)

# signoff sim exits 1 on a missed row, which the document reports, and 2 when it can't run
CROSSINGS := ff_1v62_hot ff_1v62_cold ss_1v98_cold sf_1v62_cold fs_1v62_cold sf_1v98_hot fs_1v98_hot ss_cold_rc_low ss_hot_rc_low ff_hot_rc_high
CROSSING_BENCHES := idd loop gain psr step opcheck

crossings: layout $(VENV)/.done
	rm -rf build/crossings && mkdir -p build/crossings
	$(PYTHON) crossings/table.py stamp --benches "$(CROSSING_BENCHES)" > build/crossings/run.txt
	for corner in $(CROSSINGS); do \
	  signoff sim crossings/blocks.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 --out build/crossings/$$corner > build/crossings/$$corner.log; \
	  test $$? -le 1 || exit 1; \
	done
	$(PYTHON) crossings/table.py write --run build/crossings --out doc/crossings.rst

DRAWN := diffamp inamp vref bias outfilt

# every cell, then the macro that places them and its LEF
layout:
	for cell in $(DRAWN) macro; do \
	  $${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module} layout/$$cell.py || exit 1; \
	done

plots: layout
	for cell in $(DRAWN) tickbridge; do $$PYTHON_EXE layout/plot.py $$cell || exit 1; done

extract: layout $(VENV)/.done
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/macro.toml tickbridge
	for cell in diffamp inamp vref; do \
	  signoff sim signoff/$$cell.toml loop --corner $(CORNER) -j 2 --out build/extract/$$cell; test $$? -le 1 || exit 1; \
	done

# the last run is reused, and a clean clone signs off first. the generator holds a run to the files
# it read, the GDS and LEF among them, which make layout writes the same each time. signoff run exits
# 1 on a failed check, which the datasheet shows as unmet. make -n runs a line that calls $(MAKE), so
# the sign-off has a line of its own.
datasheet: $(VENV)/.done
	test -f build/signoff/$(basename $(notdir $(CONFIG)))/report.json || $(MAKE) layout
	test -f build/signoff/$(basename $(notdir $(CONFIG)))/report.json || { signoff run $(CONFIG); test $$? -le 1; }
	$(PYTHON) -m tickbridge.datasheet --config $(CONFIG)

# the global-chop sequencer: its testbench on the real-number model, the library that the
# co-simulation deck loads, and its OpenROAD flow
logic: $(VENV)/.done
	$(PYTHON) tb/run.py

cosim:
	sh tb/build_cosim.sh build/cosim

flow: $(VENV)/.done
	$(PYTHON) flow/run.py build/flow

clean:
	rm -rf build spec
