CONFIG := signoff/tickbridge.toml
BENCHES := psr gain noise loop step idd main offset modes
CORNER ?= tt,ss_cold,ss_hot,ff_hot
PYTHON ?= python3

.PHONY: bench opcheck test signoff layout extract datasheet clean

bench:
	$(PYTHON) -m tickbridge.table --config $(CONFIG) --corner $(CORNER) $(BENCHES)

opcheck:
	$(PYTHON) -m tickbridge.table --config $(CONFIG) --corner $(CORNER) --schematic --out build/opcheck opcheck

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

layout extract datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build spec
