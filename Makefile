PYTHON ?= python3
CORNER ?= tt
DECK ?=

.PHONY: bench tables check test lane

bench:
	$(PYTHON) -m quoinrx.spice $(DECK) --corner $(CORNER)
