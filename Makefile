PYTHON ?= python3
CORNER ?= tt
DECK ?=
CONFIG = signoff/quoinrx.toml

.PHONY: all rtl channel tables bench blocks plots lane test check train eye wireload datasheet clean

BLOCK_BENCHES = rx_term_trim bias_calibration ctle_ac ctle_compression ctle_tran sample_hold slicer_window slicer_dac slicer_summer slicer_noise slicer_data slicer_loads \
	slicer_history clock_buffer bias bias_startup backend

all: rtl

rtl: build/rtl/rx_word_cosim.vvp build/rtl/rx_word_replay.vvp

build/rtl/rx_word_cosim.vvp: rtl/rx_word.sv rtl/rx_word_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s rx_word_cosim -o $@ rtl/rx_word.sv rtl/rx_word_cosim.sv

build/rtl/rx_word_replay.vvp: rtl/rx_word.sv rtl/rx_word_cosim.sv rtl/rx_word_replay.sv
	mkdir -p build/rtl
	iverilog -g2012 -s rx_word_replay -o $@ rtl/rx_word.sv rtl/rx_word_cosim.sv rtl/rx_word_replay.sv

bench:
	$(PYTHON) -m quoinrx.spice $(DECK) --corner $(CORNER)

blocks: rtl
	for deck in $(BLOCK_BENCHES); do $(PYTHON) -m quoinrx.spice benches/$$deck.sp --corner $(CORNER) || exit 1; done

plots:
	$(PYTHON) -m quoinrx.plots --corner $(CORNER)

tables:
	$(PYTHON) -m quoinrx.tables

channel:
	$(PYTHON) -m quoinrx.channel

lane: rtl
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

train eye wireload datasheet:
	@echo "make $@ is not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
