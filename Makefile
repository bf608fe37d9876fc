CONFIG := signoff/tickbridge.toml
BENCHES := psr gain noise loop step idd main offset modes slew
CORNER ?= tt,ss_cold,ss_hot,ff_hot
PYTHON ?= python3

.PHONY: bench opcheck test signoff crossings layout extract datasheet clean

bench:
	$(PYTHON) -m tickbridge.table --config $(CONFIG) --corner $(CORNER) $(BENCHES)

opcheck:
	$(PYTHON) -m tickbridge.table --config $(CONFIG) --corner $(CORNER) --schematic --out build/opcheck opcheck

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# signoff sim exits 1 on a missed row, which the document reports, and 2 when it can't run
CROSSINGS := ff_1v62_hot ff_1v62_cold ss_1v98_cold sf_1v62_cold fs_1v62_cold sf_1v98_hot fs_1v98_hot ss_cold_rc_low ss_hot_rc_low ff_hot_rc_high
CROSSING_BENCHES := idd loop gain psr step opcheck

crossings: layout
	rm -rf build/crossings && mkdir -p build/crossings
	$(PYTHON) crossings/table.py stamp --benches "$(CROSSING_BENCHES)" > build/crossings/run.txt
	for corner in $(CROSSINGS); do \
	  signoff sim crossings/blocks.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 --out build/crossings/$$corner > build/crossings/$$corner.log; \
	  test $$? -le 1 || exit 1; \
	done
	$(PYTHON) crossings/table.py write --run build/crossings --out doc/crossings.rst

layout:
	$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module} layout/diffamp.py

extract: layout
	signoff extract signoff/diffamp.toml diffamp
	signoff sim signoff/diffamp.toml loop --corner $(CORNER) -j 2 --out build/extract

datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build spec
